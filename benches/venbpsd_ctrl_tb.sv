// ===========================================================================
// venbpsd_ctrl_tb.sv: control logic around the loop model, self-checking
// ===========================================================================

`timescale 1ps / 1fs

module venbpsd_ctrl_tb;

  // ------------------------------------------------------------------ timing
  localparam real PERIOD  = 1.0e12 / 30.0e6;
  localparam real HALF    = PERIOD / 2.0;
  localparam real QUARTER = PERIOD / 4.0;
  localparam real NEAR    = 20.0;
  localparam real PI      = 3.14159265358979323846;

  // ------------------------------------------------------------------ stimulus
  localparam real TONE_AMP     = 0.5;      // -6 dBFS
  localparam real BURST_AMP    = 2.0;      // +6 dBFS
  localparam int  BURST_CYCLES = 40;
  localparam real TONE_OFFSET  = 40.0e3 / 30.0e6;

  // ------------------------------------------------------------------ limits
  localparam int HOLD_PERIODS  = 4;
  localparam int RANGE_LATENCY = 2;
  localparam int MAX_MESSAGES  = 40;

  // With the -6 dBFS tone the states of the ideal loop peak at 1.66 FS at
  // fs/6 and 0.98 FS at fs/4 in this run. Without the integrator reset,
  // seven of the changes into fs/4 take them to 1.4 to 1.9 FS. Each bound
  // sits between the two and below the 2 FS clip.
  localparam real BOUND_FS6 = 1.8;
  localparam real BOUND_FS4 = 1.25;

  // After a +6 dBFS burst the states of the loop clipping at 2 FS are back
  // inside the bound 1 to 3 cycles after its end. A loop that stays clipped
  // fails the 16 allowed here.
  localparam int RECOVERY_CYCLES = 16;

  // ------------------------------------------------------------------ device
  logic CLK;
  logic RST_N;
  logic RANGE_IN;
  wire  RANGE, RES_RST_N, DOUT;
  wire  Y;
  real  u;
  bit   no_integrator_reset;

  wire real inp = u / 2.0;
  wire real inn = -u / 2.0;

  // +no_integrator_reset keeps the loop running through every RANGE change,
  // to show that the state check fails without the reset
  wire loop_reset_n = no_integrator_reset ? 1'b1 : RES_RST_N;

  venbpsd_ctrl ctrl (
    .CLK(CLK), .RST_N(RST_N), .RANGE_IN(RANGE_IN), .Y(Y),
    .RANGE(RANGE), .RES_RST_N(RES_RST_N), .DOUT(DOUT)
  );

  venbpsd_model loop (
    .CLK(CLK), .RANGE(RANGE), .RST_N(loop_reset_n), .INP(inp), .INN(inn), .Y(Y)
  );

  // ===========================================================================
  // Failures
  // ===========================================================================

  int checks;
  int failures;

  function automatic void check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      if (failures <= MAX_MESSAGES)
        $display("check failed at %0.3f ns: %s", $realtime / 1000.0, what);
    end
  endfunction

  // ===========================================================================
  // Clock and input
  // ===========================================================================

  int  cycle;          // rising edges so far
  int  band;           // centre of the tone, 0 fs/6, 1 fs/4
  real amplitude;
  real phase;

  initial begin
    CLK = 0;
    forever begin
      #(HALF) CLK = 1;
      #(HALF) CLK = 0;
    end
  end

  // A new sample a quarter period after the falling edge, away from every
  // model edge. The phase runs on across a change of band.
  always @(negedge CLK) begin
    #(QUARTER);
    phase = phase + 2.0 * PI * ((band ? 0.25 : 1.0 / 6.0) + TONE_OFFSET);
    if (phase > 2.0 * PI)
      phase = phase - 2.0 * PI;
    u = amplitude * $sin(phase);
  end

  // ===========================================================================
  // Reference
  // ===========================================================================

  // Expected outputs from the pins alone. The reset is released at the
  // second rising edge seen with RST_N high. RANGE_IN sampled at edge j
  // reaches RANGE at edge j + 2, and only samples taken after the release
  // count. RES_RST_N is low for four periods from the release and from
  // every edge at which RANGE changes. DOUT takes Y at each falling edge.
  int   high_edges;
  int   release_edge;
  int   last_event;
  logic sampled [RANGE_LATENCY + 1];
  logic range_expected;
  logic reset_expected;
  logic dout_expected;
  logic range_next;
  bit   released;
  logic bound_range;
  real  last_rise, last_fall, last_reset;

  task automatic enter_reset;
    high_edges     = 0;
    release_edge   = -1;
    range_expected = 0;
    reset_expected = 0;
    dout_expected  = 0;
  endtask

  initial begin
    enter_reset();
    last_reset  = 0.0;
    bound_range = 0;
  end

  always @(negedge RST_N) begin
    enter_reset();
    last_reset = $realtime;
    if ($realtime > 0.0)
      #1 check(RANGE === 1'b0 && RES_RST_N === 1'b0 && DOUT === 1'b0,
             $sformatf("outputs %b%b%b not cleared by RST_N", RANGE, RES_RST_N, DOUT));
  end

  always @(posedge CLK) begin
    cycle++;
    last_rise = $realtime;
    for (int age = RANGE_LATENCY; age > 0; age--)
      sampled[age] = sampled[age - 1];
    sampled[0] = RANGE_IN;

    if (RST_N === 1'b1)
      high_edges++;
    else
      high_edges = 0;

    if (high_edges == 2) begin
      release_edge = cycle;
      last_event   = cycle;
      released     = 1;
    end

    if (high_edges >= 2) begin
      range_next = (cycle - RANGE_LATENCY > release_edge) ? sampled[RANGE_LATENCY] : 1'b0;
      if (range_next !== range_expected)
        last_event = cycle;
      range_expected = range_next;
      reset_expected = (cycle - last_event >= HOLD_PERIODS);
    end
  end

  always @(negedge CLK) begin
    last_fall = $realtime;
    if (high_edges >= 2)
      dout_expected = Y;
    bound_range = range_expected;
  end

  // ===========================================================================
  // Checks
  // ===========================================================================

  // ------------------------------------------------------------------ outputs
  task automatic check_outputs;
    check(RANGE === range_expected,
          $sformatf("RANGE %b, expected %b", RANGE, range_expected));
    check(RES_RST_N === reset_expected,
          $sformatf("RES_RST_N %b, expected %b", RES_RST_N, reset_expected));
    check(DOUT === dout_expected,
          $sformatf("DOUT %b, expected %b", DOUT, dout_expected));
  endtask

  // ------------------------------------------------------------------ edges
  // RANGE and RES_RST_N move only at a rising edge and DOUT only at a
  // falling one, or at the assertion of RST_N. The first reset is left out
  // because the flops start unknown.
  always @(RANGE or RES_RST_N)
    if (released)
      check($realtime == last_rise || $realtime == last_reset,
            $sformatf("RANGE %b or RES_RST_N %b moved away from a rising edge", RANGE, RES_RST_N));

  always @(DOUT)
    if (released)
      check($realtime == last_fall || $realtime == last_reset,
            $sformatf("DOUT %b moved away from a falling edge", DOUT));

  // ------------------------------------------------------------------ loop states
  // The bound follows RANGE from the falling edge after each change, when
  // the integrator reset has cleared the states of the old centre.
  int  burst_start, burst_end;
  real peak_normal [2];
  real peak_burst;
  int  recovery;

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic real state_bound;
    return bound_range ? BOUND_FS4 : BOUND_FS6;
  endfunction

  task automatic check_states;
    real peak;
    peak = (magnitude(loop.x1) > magnitude(loop.w)) ? magnitude(loop.x1) : magnitude(loop.w);
    if (burst_start > 0 && cycle >= burst_start && cycle <= burst_end + RECOVERY_CYCLES) begin
      if (peak > peak_burst)
        peak_burst = peak;
      if (peak > state_bound() && cycle - burst_end > recovery)
        recovery = cycle - burst_end;
    end else begin
      if (peak > peak_normal[bound_range])
        peak_normal[bound_range] = peak;
      check(peak <= state_bound(),
            $sformatf("states x1 %.3f w %.3f FS beyond %.2f FS", loop.x1, loop.w, state_bound()));
    end
  endtask

  always @(posedge CLK) begin
    #(QUARTER);
    check_outputs();
    check_states();
  end

  always @(negedge CLK) begin
    #(QUARTER);
    check_outputs();
    check_states();
  end

  // ===========================================================================
  // Scenario
  // ===========================================================================

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge CLK);
  endtask

  // RANGE_IN moves offset after the next rising edge. The RTL has no setup
  // window, so a level set NEAR before an edge is taken at that edge and
  // one set NEAR after it waits for the next.
  task automatic drive_range(input logic level, input real offset);
    @(posedge CLK);
    #(offset) RANGE_IN = level;
  endtask

  task automatic select_range(input logic level, input real offset);
    drive_range(level, offset);
    band = level;
  endtask

  // The states must pass the bound during the burst, or it tested nothing,
  // and be back inside it RECOVERY_CYCLES after its end
  task automatic burst;
    @(negedge CLK);
    burst_start = cycle + 1;
    burst_end   = burst_start + BURST_CYCLES;
    peak_burst  = 0.0;
    recovery    = 0;
    amplitude   = BURST_AMP;
    wait_cycles(BURST_CYCLES);
    @(negedge CLK);
    amplitude = TONE_AMP;

    wait_cycles(RECOVERY_CYCLES + 1);
    check(peak_burst > state_bound(),
          $sformatf("the burst reached only %.3f FS, so it did not overload the loop", peak_burst));
    $display("burst at fs/%0d: states peak %.3f FS, back inside %.2f FS at cycle %0d after its end",
             bound_range ? 4 : 6, peak_burst, state_bound(), recovery + 1);
    burst_start = 0;
  endtask

  task automatic require_model_setup;
    if (!loop.use_clipping)
      $fatal(1, "the loop model needs its clipping group, give +swing and +k");
    if (loop.use_coefficients || loop.use_gain || loop.use_settling || loop.use_phase_end ||
        loop.use_slew || loop.use_offset || loop.use_noise)
      $fatal(1, "the loop model must be ideal apart from clipping");
  endtask

  initial begin
    no_integrator_reset = $test$plusargs("no_integrator_reset");
    RST_N     = 0;
    RANGE_IN  = 0;
    band      = 0;
    amplitude = TONE_AMP;
    phase     = 0.0;
    u         = 0.0;
    #1 require_model_setup();

    // release in mid-cycle, then settle at fs/6
    wait_cycles(3);
    #(0.4 * PERIOD) RST_N = 1;
    wait_cycles(400);

    // plain changes, then changes NEAR either side of a rising edge
    select_range(1, 0.3 * PERIOD);
    wait_cycles(300);
    select_range(0, PERIOD - NEAR);
    wait_cycles(300);
    select_range(1, NEAR);
    wait_cycles(300);

    // A low pulse over the falling edge alone is never sampled, so nothing
    // may follow it. One over a single rising edge is sampled once, and
    // RANGE goes low for one period with the reset held through both changes.
    drive_range(0, 0.2 * PERIOD);
    #(0.6 * PERIOD) RANGE_IN = 1;
    wait_cycles(300);
    drive_range(0, PERIOD - NEAR);
    #(2.0 * NEAR) RANGE_IN = 1;
    wait_cycles(300);

    // second and third change inside the hold of the first
    select_range(0, 0.5 * PERIOD);
    drive_range(1, 0.5 * PERIOD);
    drive_range(0, 0.5 * PERIOD);
    wait_cycles(300);

    // overload at fs/6
    burst();
    wait_cycles(300);

    // RST_N asserted just after a falling edge while a change to fs/4 is in
    // the synchroniser, released NEAR before a rising edge
    select_range(1, 0.3 * PERIOD);
    @(negedge CLK);
    #(NEAR) RST_N = 0;
    wait_cycles(2);
    #(PERIOD - NEAR) RST_N = 1;
    wait_cycles(300);

    // overload at fs/4
    burst();
    wait_cycles(300);

    // more changes at other points of the tone and the clock
    for (int change = 0; change < 16; change++) begin
      select_range(change % 2 == 0 ? 1'b0 : 1'b1, (0.05 + 0.056 * change) * PERIOD);
      wait_cycles(200 + 11 * change);
    end

    // ------------------------------------------------------------------ results
    $display("states peak %.3f FS at fs/6 and %.3f FS at fs/4 outside the bursts",
             peak_normal[0], peak_normal[1]);
    if (no_integrator_reset)
      $display("cycles %0d, integrator reset cut off from the loop", cycle);
    else
      $display("cycles %0d", cycle);
    $display("logic bench: %0d checks, %0d failed", checks, failures);
    $finish;
  end

endmodule
