`timescale 1ns / 1ps

module cinola_ctrl_tb;

  parameter int HIGH_SAMPLES   = 6;
  parameter int TIMEOUT_CYCLES = 50;
  parameter int CASE_CYCLES    = 120;   // clock cycles a case may take from release
  parameter int BENCH_CYCLES   = 4000;  // clock cycles the whole bench may take

  localparam int DEPTH = 256;

  // CLOCK
  real period_ns = 20.0;
  logic CLK = 1'b0;

  always begin
    #(period_ns / 2.0) CLK = 1'b1;
    #(period_ns / 2.0) CLK = 1'b0;
  end

  // DUT
  logic PD;                 // unknown until the first case drives it high
  logic FLAG;
  logic EN, CMPEN, READY, TIMEOUT, CLKG;

  cinola_ctrl #(.HIGH_SAMPLES(HIGH_SAMPLES), .TIMEOUT_CYCLES(TIMEOUT_CYCLES)) dut (
    .CLK    (CLK),
    .PD     (PD),
    .FLAG   (FLAG),
    .EN     (EN),
    .CMPEN  (CMPEN),
    .READY  (READY),
    .TIMEOUT(TIMEOUT),
    .CLKG   (CLKG)
  );

  // TANK
  // The envelope of a current-limited oscillator, which grows as exp(t / growth)
  // from the enable kick and settles at its final amplitude. A dead tank has a
  // final amplitude of zero. Without EN the tank rings down at 2Q/omega.
  real final_mv   = 0.0;
  real growth_ns  = 25.0;
  real kick_mv    = 1.0;
  real decay_ns   = 19.1;   // Q of 30 at 500 MHz
  real start_mv   = 0.0;
  real start_ns   = 0.0;
  bit  growing    = 1'b0;

  function automatic real amplitude(input real now);
    real t;
    t = now - start_ns;
    if (!growing)
      return start_mv * $exp(-t / decay_ns);
    if (final_mv <= 0.0)
      return 0.0;
    return final_mv / $sqrt(1.0 + (final_mv * final_mv / (start_mv * start_mv) - 1.0)
                                  * $exp(-2.0 * t / growth_ns));
  endfunction

  always @(EN) begin
    start_mv = amplitude($realtime);
    start_ns = $realtime;
    growing  = (EN === 1'b1);
    if (growing && start_mv < kick_mv)
      start_mv = kick_mv;
  end

  // COMPARATOR
  // Each falling edge of CLKG with CMPEN high is one decision. The latch is
  // preset while CMPEN is low, as in cinola_cmp. A hold node left high by an
  // earlier scan reads high for the first stale_decisions, and noise trips
  // the decisions marked in burst.
  real threshold_mv = 140.0;
  int  stale_decisions = 0;
  bit  burst [0:DEPTH-1];
  int  decisions = 0;
  logic decision = 1'b1;
  logic decided  = 1'b0;    // FLAG holds a decision taken with CMPEN high
  logic glitch   = 1'b0;    // narrow pulses added on the FLAG wire

  assign FLAG = decision | glitch;

  always @(negedge CLKG or negedge CMPEN)
    if (CMPEN !== 1'b1) begin
      decision  <= 1'b1;
      decided   <= 1'b0;
      decisions = 0;
    end else begin
      decisions = decisions + 1;
      decision <= amplitude($realtime) > threshold_mv || decisions <= stale_decisions
                  || (decisions < DEPTH && burst[decisions]);
      decided  <= 1'b1;
    end

  // CASE RECORD
  string case_name;
  int    cases    = 0;
  int    failures = 0;
  bit    case_failed;
  int    case_messages;

  task automatic fail(input string message);
    if (case_messages < 4)
      $display("FAIL %s: %s", case_name, message);
    case_messages = case_messages + 1;
    case_failed = 1'b1;
  endtask

  // EDGE COUNTS AND MODEL
  // The model takes FLAG as every CLKG rising edge sees it, passes it
  // through two stages of its own and arms only on a low that the comparator
  // decided with CMPEN high.
  int  clk_edges;        // CLK rising edges since release
  int  gated_edges;      // CLKG rising edges since release, a runt included
  real release_ns;
  bit  released_high;    // PD fell while CLK was high
  bit  sampled [0:DEPTH-1];
  bit  valid   [0:DEPTH-1];
  bit  model_armed, model_ready, model_timeout;
  int  model_highs;
  int  ready_edge, timeout_edge, en_edge, cmpen_edge;
  int  en_clk_edge;
  real ready_ns, timeout_ns;
  int  highs_at_ready;
  bit  armed_at_ready;
  int  first_armed_edge;
  bit  stopped;
  int  edges_after_stop;
  real rise_ns;
  real first_pulse_ns;   // width of the first CLKG pulse after release

  task automatic clear_model;
    clk_edges        = 0;
    gated_edges      = 0;
    model_armed      = 1'b0;
    model_ready      = 1'b0;
    model_timeout    = 1'b0;
    model_highs      = 0;
    ready_edge       = 0;
    timeout_edge     = 0;
    en_edge          = 0;
    en_clk_edge      = 0;
    cmpen_edge       = 0;
    ready_ns         = 0.0;
    timeout_ns       = 0.0;
    highs_at_ready   = 0;
    armed_at_ready   = 1'b0;
    first_armed_edge = 0;
    stopped          = 1'b0;
    edges_after_stop = 0;
    first_pulse_ns   = 0.0;
  endtask

  always @(posedge CLK)
    if (PD === 1'b0)
      clk_edges = clk_edges + 1;

  always @(posedge CLKG) begin : scoreboard
    bit synced, synced_valid, ready_due, timeout_due;
    int k;
    rise_ns = $realtime;
    if (PD !== 1'b0) begin
      fail($sformatf("CLKG rose while PD was high at %0.3f ns", $realtime));
      disable scoreboard;
    end
    if (stopped)
      edges_after_stop = edges_after_stop + 1;
    gated_edges = gated_edges + 1;
    k = gated_edges;
    if (k >= DEPTH) begin
      fail("more CLKG edges than the model holds");
      disable scoreboard;
    end
    sampled[k] = (FLAG === 1'b1);
    valid[k]   = (decided === 1'b1);

    synced       = k > 2 ? sampled[k - 2] : 1'b0;
    synced_valid = k > 2 ? valid[k - 2] : 1'b0;
    ready_due    = model_armed && synced && model_highs >= HIGH_SAMPLES - 1 && !model_timeout;
    timeout_due  = k == TIMEOUT_CYCLES && !model_ready && !ready_due;

    model_ready   = model_ready || ready_due;
    model_timeout = model_timeout || timeout_due;
    model_highs   = synced ? model_highs + 1 : 0;
    if (synced_valid && !synced && !model_armed) begin
      model_armed      = 1'b1;
      first_armed_edge = k;
    end

    #0.1;
    if ({EN, CMPEN, READY, TIMEOUT} !== {k >= 3, k >= 2, model_ready, model_timeout})
      fail($sformatf("after CLKG edge %0d EN CMPEN READY TIMEOUT = %b%b%b%b, expected %b%b%b%b",
                     k, EN, CMPEN, READY, TIMEOUT, k >= 3, k >= 2, model_ready, model_timeout));
  end

  // Every CLKG pulse must be as wide as the CLK pulse that made it. A runt
  // is allowed at a release while CLK is high, and a pulse cut by PD.
  always @(negedge CLKG) begin
    if (PD === 1'b0 && gated_edges == 1)
      first_pulse_ns = $realtime - rise_ns;
    if (PD === 1'b0 && !(released_high && gated_edges == 1)
        && ($realtime - rise_ns < period_ns / 2.0 - 0.001 || $realtime - rise_ns > period_ns / 2.0 + 0.001))
      fail($sformatf("CLKG pulse of %0.3f ns after edge %0d", $realtime - rise_ns, gated_edges));
  end

  always @(posedge EN)
    if (en_edge == 0) begin
      en_edge     = gated_edges;
      en_clk_edge = clk_edges;
    end

  always @(posedge CMPEN)
    if (cmpen_edge == 0)
      cmpen_edge = gated_edges;

  // The scoreboard has taken this edge's sample by the time READY rises.
  always @(posedge READY) begin
    highs_at_ready = model_highs;
    armed_at_ready = model_armed;
    ready_edge     = gated_edges;
    ready_ns       = $realtime - release_ns;
    stopped        = 1'b1;
  end

  always @(posedge TIMEOUT) begin
    timeout_edge = gated_edges;
    timeout_ns   = $realtime - release_ns;
    stopped      = 1'b1;
  end

  // In power-down every output is low and CLKG is still.
  always @(posedge CLK)
    if (PD === 1'b1 && {EN, CMPEN, READY, TIMEOUT, CLKG} !== 5'b0)
      fail($sformatf("outputs %b%b%b%b%b in power-down", EN, CMPEN, READY, TIMEOUT, CLKG));

  // CASE STEPS
  task automatic begin_case(input string name, input real period, input real final_amplitude,
                            input real growth);
    case_name       = name;
    case_failed     = 1'b0;
    case_messages   = 0;
    PD              = 1'b1;
    period_ns       = period;
    final_mv        = final_amplitude;
    growth_ns       = growth;
    kick_mv         = 1.0;
    stale_decisions = 0;
    for (int i = 0; i < DEPTH; i++)
      burst[i] = 1'b0;
    repeat (4) @(posedge CLK);
    start_mv = 0.0;
  endtask

  // PD falls a quarter period into the low or the high phase of CLK.
  task automatic release_pd(input bit during_high);
    if (during_high) @(posedge CLK);
    else             @(negedge CLK);
    #(period_ns / 4.0);
    clear_model();
    released_high = during_high;
    release_ns    = $realtime;
    PD            = 1'b0;
  endtask

  task automatic power_down(input bit during_high);
    if (during_high) @(posedge CLK);
    else             @(negedge CLK);
    #(period_ns / 4.0);
    PD = 1'b1;
    #0.1;
    if ({EN, CMPEN, READY, TIMEOUT, CLKG} !== 5'b0)
      fail($sformatf("outputs %b%b%b%b%b just after PD", EN, CMPEN, READY, TIMEOUT, CLKG));
    repeat (5) @(posedge CLK);
  endtask

  // Waits for READY or TIMEOUT, then watches CLKG for ten more cycles.
  task automatic await_result;
    int cycles;
    cycles = 0;
    while (READY !== 1'b1 && TIMEOUT !== 1'b1 && cycles < CASE_CYCLES) begin
      @(posedge CLK);
      cycles = cycles + 1;
    end
    if (READY !== 1'b1 && TIMEOUT !== 1'b1)
      fail($sformatf("neither READY nor TIMEOUT within %0d cycles", CASE_CYCLES));
    repeat (10) @(posedge CLK);
    if (edges_after_stop != 0)
      fail($sformatf("%0d CLKG edges after the clock stopped", edges_after_stop));
  endtask

  task automatic end_case;
    PD = 1'b1;
    repeat (2) @(posedge CLK);
    cases = cases + 1;
    if (case_failed)
      failures = failures + 1;
    if (ready_edge != 0)
      $display("case %s: %s, READY at CLKG edge %0d, %0.1f ns", case_name,
               case_failed ? "FAIL" : "pass", ready_edge, ready_ns);
    else if (timeout_edge != 0)
      $display("case %s: %s, TIMEOUT at CLKG edge %0d, %0.1f ns", case_name,
               case_failed ? "FAIL" : "pass", timeout_edge, timeout_ns);
    else
      $display("case %s: %s, no result", case_name, case_failed ? "FAIL" : "pass");
  endtask

  // CASE OUTCOMES
  task automatic expect_ready;
    if (READY !== 1'b1 || TIMEOUT !== 1'b0)
      fail($sformatf("READY %b TIMEOUT %b, expected READY", READY, TIMEOUT));
    else begin
      if (ready_ns > 1000.0)
        fail($sformatf("READY %0.1f ns after release", ready_ns));
      if (highs_at_ready < HIGH_SAMPLES)
        fail($sformatf("READY after %0d synchronised highs", highs_at_ready));
      if (!armed_at_ready)
        fail("READY before FLAG was seen low after CMPEN");
    end
    if (en_edge != 3 || cmpen_edge != 2)
      fail($sformatf("EN at CLKG edge %0d and CMPEN at %0d, expected 3 and 2", en_edge, cmpen_edge));
  endtask

  task automatic expect_timeout;
    if (TIMEOUT !== 1'b1 || READY !== 1'b0)
      fail($sformatf("READY %b TIMEOUT %b, expected TIMEOUT", READY, TIMEOUT));
    else if (timeout_edge != TIMEOUT_CYCLES)
      fail($sformatf("TIMEOUT at CLKG edge %0d, expected %0d", timeout_edge, TIMEOUT_CYCLES));
    else if (timeout_ns < (TIMEOUT_CYCLES - 1) * period_ns || timeout_ns > TIMEOUT_CYCLES * period_ns)
      fail($sformatf("TIMEOUT %0.1f ns after release at a period of %0.2f ns", timeout_ns, period_ns));
  endtask

  // SEQUENCES
  real lowest_ready_ns;

  task automatic wake_lowest;
    begin_case("wake_lowest", 20.0, 427.0, 25.0);
    release_pd(1'b0);
    await_result();
    expect_ready();
    lowest_ready_ns = ready_ns;
    end_case();
  endtask

  task automatic wake_highest;
    begin_case("wake_highest", 20.0, 896.0, 12.0);
    release_pd(1'b0);
    await_result();
    expect_ready();
    if (ready_ns > lowest_ready_ns)
      fail($sformatf("READY at %0.1f ns, later than the lowest code's %0.1f ns", ready_ns, lowest_ready_ns));
    end_case();
  endtask

  // Tanks that pass the threshold within a few cycles of EN. The whole-circuit
  // top bench at tt showed the lowest code's tank kicked to 19 mV by EN and
  // growing by e in 12.6 ns, past the threshold 30 ns after EN, before a
  // decision taken two cycles after EN; the highest code grows several times
  // faster. The comparator must still have decided low once.
  task automatic fast_wake(input string name, input real final_amplitude, input real growth,
                           input real kick);
    begin_case(name, 20.0, final_amplitude, growth);
    kick_mv = kick;
    release_pd(1'b0);
    await_result();
    expect_ready();
    end_case();
  endtask

  task automatic dead_tank;
    begin_case("dead_tank", 20.0, 0.0, 25.0);
    release_pd(1'b0);
    await_result();
    expect_timeout();
    end_case();
  endtask

  // Bursts of HIGH_SAMPLES - 1 tripped decisions after an armed start, and
  // 2 ns pulses on the FLAG wire that no CLKG edge sees.
  task automatic flag_glitches;
    int start;
    begin_case("flag_glitches", 20.0, 0.0, 25.0);
    start = 3;
    while (start + HIGH_SAMPLES < TIMEOUT_CYCLES - 6) begin
      for (int i = start; i < start + HIGH_SAMPLES - 1; i++)
        burst[i] = 1'b1;
      start = start + HIGH_SAMPLES + 2;
    end
    release_pd(1'b0);
    fork
      await_result();
      repeat (12) begin
        @(negedge CLK);
        #3.0 glitch = 1'b1;
        #2.0 glitch = 1'b0;
        repeat (2) @(negedge CLK);
      end
    join
    expect_timeout();
    end_case();
  endtask

  task automatic stale_dead;
    begin_case("stale_dead", 20.0, 0.0, 25.0);
    stale_decisions = 12;
    release_pd(1'b0);
    await_result();
    expect_timeout();
    end_case();
  endtask

  // The stale reading ends well before the slow tank crosses the threshold.
  task automatic stale_live;
    begin_case("stale_live", 20.0, 427.0, 60.0);
    stale_decisions = HIGH_SAMPLES + 2;
    release_pd(1'b0);
    await_result();
    expect_ready();
    // decision j falls after CLKG edge cmpen_edge + j - 1 and reaches the
    // model two edges after it is sampled
    if (first_armed_edge <= cmpen_edge + stale_decisions + 2)
      fail($sformatf("model armed at CLKG edge %0d, inside the stale reading", first_armed_edge));
    if (ready_edge < first_armed_edge + HIGH_SAMPLES)
      fail($sformatf("READY at CLKG edge %0d, armed at %0d", ready_edge, first_armed_edge));
    end_case();
  endtask

  // PD at EN while CLK is high, then again with some highs counted.
  task automatic pd_restart;
    int cycles;
    begin_case("pd_restart", 20.0, 427.0, 25.0);
    release_pd(1'b0);
    wait (gated_edges == 3);
    power_down(1'b1);
    release_pd(1'b0);
    cycles = 0;
    while (!(model_armed && model_highs >= HIGH_SAMPLES - 2) && cycles < CASE_CYCLES) begin
      @(posedge CLK);
      cycles = cycles + 1;
    end
    if (!(model_armed && model_highs >= HIGH_SAMPLES - 2) || READY !== 1'b0)
      fail("no partial count to interrupt");
    power_down(1'b0);
    release_pd(1'b0);
    await_result();
    expect_ready();
    end_case();
  endtask

  // The runt pulse at release reaches only the first reset stage, so EN
  // follows the second whole CLK edge and the rest keeps its spacing.
  task automatic runt_release;
    begin_case("runt_release", 20.0, 427.0, 25.0);
    release_pd(1'b1);
    await_result();
    expect_ready();
    if (first_pulse_ns > period_ns / 4.0 + 0.001)
      fail($sformatf("first CLKG pulse of %0.3f ns, so no runt was made", first_pulse_ns));
    if (en_clk_edge != 2)
      fail($sformatf("EN at CLK edge %0d, expected 2", en_clk_edge));
    end_case();
  endtask

  task automatic clock_rate(input string name, input real period);
    begin_case({name, "_wake"}, period, 427.0, 25.0);
    release_pd(1'b0);
    await_result();
    expect_ready();
    end_case();

    begin_case({name, "_dead"}, period, 0.0, 25.0);
    release_pd(1'b0);
    await_result();
    expect_timeout();
    end_case();
  endtask

  // RUN
  initial begin
    #1 PD = 1'b1;
    wake_lowest();
    wake_highest();
    fast_wake("fast_lowest", 460.0, 10.0, 20.0);
    fast_wake("fast_highest", 1450.0, 1.5, 50.0);
    dead_tank();
    flag_glitches();
    stale_dead();
    stale_live();
    pd_restart();
    runt_release();
    clock_rate("clock_slow", 1000.0 / 45.0);
    clock_rate("clock_fast", 1000.0 / 55.0);
    $display("SUMMARY cases %0d failures %0d", cases, failures);
    $finish;
  end

  initial begin
    repeat (BENCH_CYCLES) @(posedge CLK);
    $display("bench stopped after %0d cycles in case %s", BENCH_CYCLES, case_name);
    $finish;
  end

endmodule
