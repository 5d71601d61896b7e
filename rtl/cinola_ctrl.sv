// Wake-up controller of the Cinola oscillator macro.
module cinola_ctrl #(
  parameter int HIGH_SAMPLES   = 6,  // consecutive FLAG highs for READY, 4 to 8
  parameter int TIMEOUT_CYCLES = 50  // clock edges from PD release to TIMEOUT
) (
  input  logic CLK,
  input  logic PD,
  input  logic FLAG,
  output logic EN,
  output logic CMPEN,
  output logic READY,
  output logic TIMEOUT,
  output logic CLKG     // stopped clock, also strobes the comparator
);

  localparam int HIGH_WIDTH = (HIGH_SAMPLES + 1) / 2;

  // The cycle count is a maximal-length LFSR (x^6 + x^5 + 1), so the
  // timeout decode needs no adder. Its first state appears after the third
  // edge from release, hence the offset of four.
  function automatic logic [5:0] lfsr_after(int steps);
    logic [5:0] state = 6'b000001;
    for (int i = 0; i < steps; i++)
      state = {state[4:0], state[5] ^ state[4]};
    return state;
  endfunction

  // The FLAG high count is a Johnson counter, which needs no adder either.
  function automatic logic [HIGH_WIDTH-1:0] johnson_after(int steps);
    logic [HIGH_WIDTH-1:0] state = '0;
    for (int i = 0; i < steps; i++)
      state = {state[HIGH_WIDTH-2:0], !state[HIGH_WIDTH-1]};
    return state;
  endfunction

  localparam logic [5:0]            TIMEOUT_STATE = lfsr_after(TIMEOUT_CYCLES - 4);
  localparam logic [HIGH_WIDTH-1:0] READY_STATE   = johnson_after(HIGH_SAMPLES - 1);

  if (HIGH_SAMPLES < 4 || HIGH_SAMPLES > 8) begin : check_high_samples
    $error("HIGH_SAMPLES must lie between 4 and 8");
  end

  if (TIMEOUT_CYCLES < 8 || TIMEOUT_CYCLES > 66) begin : check_timeout_cycles
    $error("TIMEOUT_CYCLES must lie between 8 and 66");
  end

  // CLOCK STOP
  // Both gates are kit cells placed by hand so that synthesis keeps them
  // ahead of every flop. PD forces the static gate low, so nothing toggles
  // in power-down, not even the clock gate's latch. READY and TIMEOUT stop
  // the clock through the latch gate, which takes its enable while CLK is
  // low, so the last pulse is whole and STA times the enable.
  logic clock_on;
  logic clock;
  logic running;

  assign running = !(READY || TIMEOUT);
  assign CLKG    = clock;

  sky130_fd_sc_hd__and2b_1 clock_stop (
    .A_N(PD),
    .B  (CLK),
    .X  (clock_on)
  );

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK (clock_on),
    .GATE(running),
    .GCLK(clock)
  );

  // RESET SYNCHRONISER
  // Releasing PD while CLK is high gives a runt first edge, which the first
  // stage may miss or go metastable on. Its D comes from PD's own inverter,
  // high whenever the reset is released, to save a tie cell.
  logic release_meta;
  logic run;

  always_ff @(posedge clock or posedge PD)
    if (PD) {release_meta, run} <= '0;
    else    {release_meta, run} <= {!PD, release_meta};

  // COMPARATOR ENABLE
  // CMPEN rises with the second synchroniser stage, one edge before EN, so
  // the comparator's first decision falls while EN is still low: the hold
  // node is clamped and the tank has not started, so a working detector
  // decides low there at every code and corner, however fast the tank then
  // grows. A hold node left high reads high there instead.
  assign CMPEN = run;

  // FLAG SYNCHRONISER
  // decided follows CMPEN through two stages of its own, so it is high
  // exactly when flag_sync holds a decision taken with CMPEN high, not the
  // latch's cleared state or the synchroniser's reset zeros.
  logic flag_meta;
  logic flag_sync;
  logic cmpen_meta;
  logic decided;

  always_ff @(posedge clock or posedge PD)
    if (PD) {flag_meta, flag_sync, cmpen_meta, decided} <= '0;
    else    {flag_meta, flag_sync, cmpen_meta, decided} <= {FLAG, flag_meta, CMPEN, cmpen_meta};

  // SEQUENCE
  logic [5:0]            cycles;
  logic [HIGH_WIDTH-1:0] highs;
  logic                  armed;
  logic                  seed;
  logic                  ready_set;
  logic                  timeout_set;

  // The LFSR rests at zero until the one-cycle seed pulse between run and
  // EN, so a runt edge at release cannot disturb it.
  assign seed = run && !EN;

  assign ready_set   = armed && flag_sync && highs == READY_STATE && !TIMEOUT;
  assign timeout_set = cycles == TIMEOUT_STATE && !READY && !ready_set;

  always_ff @(posedge clock or posedge PD)
    if (PD) begin
      EN      <= 1'b0;
      READY   <= 1'b0;
      TIMEOUT <= 1'b0;
      armed   <= 1'b0;
      cycles  <= '0;
      highs   <= '0;
    end else begin
      EN     <= run;
      cycles <= {cycles[4:0], cycles[5] ^ cycles[4] ^ seed};
      highs  <= flag_sync ? {highs[HIGH_WIDTH-2:0], !highs[HIGH_WIDTH-1]} : '0;

      // A FLAG left high from an earlier scan is ignored until the
      // comparator has decided low once.
      if (decided && !flag_sync)
        armed <= 1'b1;

      if (ready_set)
        READY <= 1'b1;

      if (timeout_set)
        TIMEOUT <= 1'b1;
    end

endmodule
