// ===========================================================================
// venbpsd_ctrl.sv: range select, integrator reset and output register
// ===========================================================================

module venbpsd_ctrl #(
  parameter int HOLD_CYCLES = 4
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic RANGE_IN,
  input  logic Y,
  output logic RANGE,
  output logic RES_RST_N,
  output logic DOUT
);

  localparam int COUNT_BITS = $clog2(HOLD_CYCLES);

  // ------------------------------------------------------------------ reset synchroniser
  // Asserted at once, released on the second rising edge of CLK
  logic reset_meta, reset_sync_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      reset_meta   <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta   <= 1'b1;
      reset_sync_n <= reset_meta;
    end

  // ------------------------------------------------------------------ range synchroniser
  // RANGE is a third register behind the two synchroniser stages, so that
  // the C1 bank and the integrator reset change on the same rising edge,
  // at the start of PH1, and the change is detected on settled values.
  logic range_meta, range_sync, range_change;

  always_ff @(posedge CLK or negedge reset_sync_n)
    if (!reset_sync_n) begin
      range_meta <= 1'b0;
      range_sync <= 1'b0;
      RANGE      <= 1'b0;
    end else begin
      range_meta <= RANGE_IN;
      range_sync <= range_meta;
      RANGE      <= range_sync;
    end

  assign range_change = range_sync ^ RANGE;

  // ------------------------------------------------------------------ integrator reset
  // RES_RST_N is low for HOLD_CYCLES periods from the release of the reset
  // and from every RANGE change, and comes straight from a register so that
  // it never glitches into the resonator's reset switches.
  logic [COUNT_BITS-1:0] remaining;

  always_ff @(posedge CLK or negedge reset_sync_n)
    if (!reset_sync_n) begin
      remaining <= COUNT_BITS'(HOLD_CYCLES - 1);
      RES_RST_N <= 1'b0;
    end else if (range_change) begin
      remaining <= COUNT_BITS'(HOLD_CYCLES - 1);
      RES_RST_N <= 1'b0;
    end else if (remaining != '0) begin
      remaining <= remaining - 1'b1;
      RES_RST_N <= 1'b0;
    end else begin
      RES_RST_N <= 1'b1;
    end

  // ------------------------------------------------------------------ output register
  // Y is held by the quantizer latch through PH1, so it is taken at the
  // falling edge of CLK, half a period after the decision.
  always_ff @(negedge CLK or negedge reset_sync_n)
    if (!reset_sync_n)
      DOUT <= 1'b0;
    else
      DOUT <= Y;

endmodule
