// ===========================================================================
// venbpsd_ctrl_reset_tb.sv: unknown outputs of the control logic
// ===========================================================================

`timescale 1ps / 1fs

module venbpsd_ctrl_reset_tb;

  // ------------------------------------------------------------------ timing
  localparam real PERIOD   = 1.0e12 / 30.0e6;
  localparam real HALF     = PERIOD / 2.0;
  localparam real NEAR     = 20.0;
  localparam real DECISION = 2500.0;   // quantizer delay after the rising edge
  localparam int  OUTPUTS  = 3;

  // ------------------------------------------------------------------ device
  logic CLK;
  logic RST_N;
  logic RANGE_IN;
  logic Y;
  wire  RANGE, RES_RST_N, DOUT;

  venbpsd_ctrl ctrl (
    .CLK(CLK), .RST_N(RST_N), .RANGE_IN(RANGE_IN), .Y(Y),
    .RANGE(RANGE), .RES_RST_N(RES_RST_N), .DOUT(DOUT)
  );

  // ------------------------------------------------------------------ clock
  initial begin
    CLK = 0;
    forever begin
      #(HALF) CLK = 1;
      #(HALF) CLK = 0;
    end
  end

  // ------------------------------------------------------------------ quantizer
  // Y is unknown until the quantizer is running, then a fixed pseudo-random
  // sequence that moves DECISION after each rising edge
  bit        quantizer_on;
  bit [15:0] lfsr = 16'hace1;

  always @(posedge CLK) begin
    #(DECISION);
    if (quantizer_on) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      Y    = lfsr[0];
    end else begin
      Y = 1'bx;
    end
  end

  // ===========================================================================
  // Checks
  // ===========================================================================

  // Every output is looked at 1 ps after every clock edge from the first
  // rising edge on, and 1 ps after each later assertion of RST_N
  bit   checking;
  bit   unknown [OUTPUTS];
  real  first_seen [OUTPUTS];
  int   samples;

  function automatic string output_name(input int index);
    case (index)
      0:       return "RANGE";
      1:       return "RES_RST_N";
      default: return "DOUT";
    endcase
  endfunction

  task automatic look;
    logic value [OUTPUTS];
    value[0] = RANGE;
    value[1] = RES_RST_N;
    value[2] = DOUT;
    samples++;
    for (int index = 0; index < OUTPUTS; index++)
      if ($isunknown(value[index]) && !unknown[index]) begin
        unknown[index]    = 1;
        first_seen[index] = $realtime;
      end
  endtask

  always @(posedge CLK) begin
    checking = 1;
    #1 look();
  end

  always @(negedge CLK)
    if (checking)
      #1 look();

  always @(negedge RST_N)
    if (checking)
      #1 look();

  // ===========================================================================
  // Scenario
  // ===========================================================================

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge CLK);
  endtask

  // The pins float at power-up and the quantizer starts in an unknown
  // state, so RANGE_IN and Y begin unknown with RST_N already low
  int count;

  initial begin
    RST_N    = 0;
    RANGE_IN = 1'bx;

    // RANGE_IN 0: driven during reset, released in mid-cycle
    wait_cycles(3);
    #(0.3 * PERIOD) RANGE_IN = 0;
    wait_cycles(3);
    #(0.6 * PERIOD) RST_N = 1;
    quantizer_on = 1;
    wait_cycles(40);

    // RANGE_IN 1: reset just after a falling edge, the pin floating and Y
    // unknown in reset, released NEAR before a rising edge
    @(negedge CLK);
    #(NEAR) RST_N = 0;
    RANGE_IN     = 1'bx;
    quantizer_on = 0;
    wait_cycles(2);
    #(0.5 * PERIOD) RANGE_IN = 1;
    wait_cycles(2);
    quantizer_on = 1;
    #(PERIOD - NEAR) RST_N = 1;
    wait_cycles(40);

    // RANGE_IN toggled, then a reset NEAR after a rising edge with RANGE
    // high, released NEAR after a rising edge
    #(0.5 * PERIOD) RANGE_IN = 0;
    wait_cycles(10);
    #(0.5 * PERIOD) RANGE_IN = 1;
    wait_cycles(10);
    #(NEAR) RST_N = 0;
    wait_cycles(3);
    #(NEAR) RST_N = 1;
    wait_cycles(40);

    // RST_N pulse shorter than a period, RANGE_IN 0
    RANGE_IN = 0;
    wait_cycles(20);
    #(0.3 * PERIOD) RST_N = 0;
    #(0.4 * PERIOD) RST_N = 1;
    wait_cycles(40);

    // ------------------------------------------------------------------ results
    for (int index = 0; index < OUTPUTS; index++)
      if (unknown[index]) begin
        count++;
        $display("%s unknown at %0.3f ns", output_name(index), first_seen[index] / 1000.0);
      end
    $display("reset test: %0d outputs at %0d points, %0d unknown after reset",
             OUTPUTS, samples, count);
    $finish;
  end

endmodule
