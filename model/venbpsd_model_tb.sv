// ===========================================================================
// venbpsd_model_tb.sv: clock, input and recording around the model
// ===========================================================================

`timescale 1ps / 1fs

module venbpsd_model_tb;

  // ------------------------------------------------------------------ coefficients
  parameter real A0        = 0.95;
  parameter real B0        = 0.95;
  parameter real A1        = 0.47;
  parameter real B1        = 0.47;
  parameter real A2        = 1.0;
  parameter real C0        = 1.0;
  parameter real C1_RANGE0 = 1.0;
  parameter real C1_RANGE1 = 2.0;

  localparam real PERIOD       = 1.0e12 / 30.0e6;
  localparam real QUARTER      = PERIOD / 4.0;
  localparam real PI           = 3.14159265358979323846;
  localparam int  RESET_CYCLES = 2;

  // ------------------------------------------------------------------ run setup
  int    range_select;
  int    cycles;
  int    npoints;
  int    tone_bin, tone2_bin;
  real   tone_amp, tone2_amp;
  bit    tone_mode, two_tone;
  string u_path, y_path, states_path;
  int    u_file, y_file, states_file;

  // ------------------------------------------------------------------ device
  logic CLK;
  logic RANGE;
  logic RST_N;
  real  u;
  wire  Y;

  wire real inp = u / 2.0;
  wire real inn = -u / 2.0;

  venbpsd_model #(
    .A0(A0), .B0(B0), .A1(A1), .B1(B1), .A2(A2), .C0(C0),
    .C1_RANGE0(C1_RANGE0), .C1_RANGE1(C1_RANGE1)
  ) dut (
    .CLK(CLK), .RANGE(RANGE), .RST_N(RST_N), .INP(inp), .INN(inn), .Y(Y)
  );

  // ------------------------------------------------------------------ input
  task automatic next_input(input int index);
    int status;
    if (tone_mode) begin
      u = tone_amp * $sin(2.0 * PI * tone_bin * index / npoints);
      if (two_tone)
        u = u + tone2_amp * $sin(2.0 * PI * tone2_bin * index / npoints);
    end else begin
      status = $fscanf(u_file, "%g\n", u);
      if (status != 1)
        $fatal(1, "input %s ends or is not numeric at line %0d of %0d needed",
               u_path, index + 1, cycles);
    end
  endtask

  // ------------------------------------------------------------------ outputs
  // One line per period n: y(n), and x1(n) w(n) in the states file
  task automatic write_outputs;
    $fdisplay(y_file, "%s", (dut.y > 0) ? "+1" : "-1");
    if (states_file != 0)
      $fdisplay(states_file, "%.17e %.17e", dut.x1_sampled, dut.w);
  endtask

  // ------------------------------------------------------------------ setup
  task automatic open_files;
    range_select = 0;
    void'($value$plusargs("range=%d", range_select));
    if (range_select != 0 && range_select != 1)
      $fatal(1, "range must be 0 or 1, got %0d", range_select);

    tone_mode = $value$plusargs("tone_bin=%d", tone_bin);
    two_tone  = $value$plusargs("tone2_bin=%d", tone2_bin);
    if (two_tone && !tone_mode)
      $fatal(1, "tone2_bin needs tone_bin");
    if (tone_mode) begin
      if (!$value$plusargs("tone_amp=%g", tone_amp))
        $fatal(1, "tone_bin needs tone_amp");
      if (two_tone && !$value$plusargs("tone2_amp=%g", tone2_amp))
        $fatal(1, "tone2_bin needs tone2_amp");
      if (!$value$plusargs("npoints=%d", npoints) || npoints < 1)
        $fatal(1, "tone_bin needs a positive npoints");
      cycles = npoints;
      void'($value$plusargs("n=%d", cycles));
    end else begin
      if (!$value$plusargs("u=%s", u_path))
        $fatal(1, "no input, give +u=FILE or +tone_bin");
      if (!$value$plusargs("n=%d", cycles))
        $fatal(1, "+u=FILE needs +n=N");
      u_file = $fopen(u_path, "r");
      if (u_file == 0)
        $fatal(1, "cannot read input %s", u_path);
    end
    if (cycles < 1)
      $fatal(1, "cycle count must be positive, got %0d", cycles);

    if (!$value$plusargs("y=%s", y_path))
      $fatal(1, "no output, give +y=FILE");
    y_file = $fopen(y_path, "w");
    if (y_file == 0)
      $fatal(1, "cannot write output %s", y_path);
    states_file = 0;
    if ($value$plusargs("states=%s", states_path)) begin
      states_file = $fopen(states_path, "w");
      if (states_file == 0)
        $fatal(1, "cannot write states %s", states_path);
    end
  endtask

  // ------------------------------------------------------------------ run
  // Inputs change a quarter period after the falling edge, outputs are
  // written a quarter period after it, so nothing moves on a model edge.
  initial begin
    open_files();

    // The ring bench forces Y, so the DAC sees +1 whatever the adder does
    if ($test$plusargs("hold_y"))
      force dut.y = 1;

    CLK   = 0;
    RANGE = range_select[0];
    RST_N = 0;
    u     = 0.0;
    repeat (RESET_CYCLES) begin
      #(2.0 * QUARTER) CLK = 1;
      #(2.0 * QUARTER) CLK = 0;
    end

    for (int n = 0; n < cycles; n++) begin
      #(QUARTER);
      if (n > 0)
        write_outputs();
      next_input(n);
      RST_N = 1;
      #(QUARTER) CLK = 1;
      #(2.0 * QUARTER) CLK = 0;
    end
    #(QUARTER);
    write_outputs();

    if (!tone_mode)
      $fclose(u_file);
    $fclose(y_file);
    if (states_file != 0)
      $fclose(states_file);
    $finish;
  end

endmodule
