`timescale 1ns / 1ps

module cinola_ctrl_reset_tb;

  parameter int HIGH_SAMPLES = 6;

  // Every input starts unknown, as at power-up, and every flop with it.
  logic CLK;
  logic PD;
  logic FLAG;
  logic EN, CMPEN, READY, TIMEOUT, CLKG;

  cinola_ctrl #(.HIGH_SAMPLES(HIGH_SAMPLES)) dut (
    .CLK    (CLK),
    .PD     (PD),
    .FLAG   (FLAG),
    .EN     (EN),
    .CMPEN  (CMPEN),
    .READY  (READY),
    .TIMEOUT(TIMEOUT),
    .CLKG   (CLKG)
  );

  int checks  = 0;
  int unknown = 0;

  // Each output bit counts once for every check.
  task automatic check_known(input string phase);
    logic [4:0] outputs;
    outputs = {EN, CMPEN, READY, TIMEOUT, CLKG};
    for (int i = 0; i < 5; i++) begin
      checks = checks + 1;
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown = unknown + 1;
        $display("unknown %s: EN CMPEN READY TIMEOUT CLKG = %b", phase, outputs);
      end
    end
  endtask

  // The comparator's output is unknown in power-down and for the first
  // cycle after release, then follows a fixed pattern.
  localparam logic [15:0] PATTERN = 16'b1011_0111_0010_1101;

  always @(PD)
    if (PD !== 1'b0)
      FLAG = 1'bx;

  task automatic run_cycles(input int count);
    for (int i = 0; i < count; i++) begin
      @(negedge CLK);
      FLAG = PATTERN[i % 16];
    end
  endtask

  task automatic power_down(input string phase);
    @(posedge CLK);
    #5 PD = 1'b1;
    #0.1 check_known({phase, ", at PD"});
    repeat (2) @(posedge CLK);
    #1 check_known({phase, ", two cycles later"});
  endtask

  initial begin
    // POWER-UP
    #2 PD = 1'b1;
    #0.1 check_known("power-up, at PD");
    #3 CLK = 1'b0;
    forever #10 CLK = !CLK;
  end

  initial begin
    #5;
    repeat (2) @(posedge CLK);
    #1 check_known("power-up, two cycles later");

    // MID-SEQUENCE
    @(negedge CLK) #5 PD = 1'b0;
    run_cycles(8);
    power_down("mid-sequence");

    // AFTER TIMEOUT
    @(negedge CLK) #5 PD = 1'b0;
    FLAG = 1'b0;
    repeat (60) @(negedge CLK);
    if (TIMEOUT !== 1'b1) begin
      $display("no TIMEOUT after 60 cycles, so the last phase cannot run");
      $finish;
    end
    power_down("after TIMEOUT");

    $display("SUMMARY checks %0d unknown %0d", checks, unknown);
    $finish;
  end

endmodule
