// ===========================================================================
// venbpsd_model.sv: real-number model of the bandpass modulator loop
// ===========================================================================

`timescale 1ps / 1fs

// INP and INN are real nets, so a wrapping bench can drive them with a
// continuous assign or connect a real variable. Icarus 13 takes both forms.
module venbpsd_model (
  input  wire      CLK,
  input  wire      RANGE,
  input  wire      RST_N,
  input  wire real INP,
  input  wire real INN,
  output logic     Y
);

  // ------------------------------------------------------------------ coefficients
  parameter real A0        = 0.95;
  parameter real B0        = 0.95;
  parameter real A1        = 0.47;
  parameter real B1        = 0.47;
  parameter real A2        = 1.0;
  parameter real C0        = 1.0;
  parameter real C1_RANGE0 = 1.0;
  parameter real C1_RANGE1 = 2.0;

  localparam real FULL_SCALE = 1.0;    // volts differential per FS of u
  localparam real ADDER_X1   = 0.7;    // adder x1 branch over Cf, 7 of 10 units
  localparam real E          = 2.718281828459045;  // E ** x runs in vvp itself, $exp through VPI
  localparam real PI         = 3.14159265358979323846;

  // ------------------------------------------------------------------ networks
  localparam int INT1_PH1    = 0;
  localparam int INT1_PH2_R0 = 1;
  localparam int INT1_PH2_R1 = 2;
  localparam int INT2_PH1_R0 = 3;
  localparam int INT2_PH1_R1 = 4;
  localparam int ADDER_PH2   = 5;
  localparam int NETWORKS    = 6;

  // a function, because Icarus 12 cannot initialise a string array
  function automatic string network_name(input int net);
    case (net)
      INT1_PH1:    return "int1_ph1";
      INT1_PH2_R0: return "int1_ph2_r0";
      INT1_PH2_R1: return "int1_ph2_r1";
      INT2_PH1_R0: return "int2_ph1_r0";
      INT2_PH1_R1: return "int2_ph1_r1";
      default:     return "adder_ph2";
    endcase
  endfunction

  // ------------------------------------------------------------------ block figures
  real a0, b0, a1, b1, a2, c0, c1_r0, c1_r1;
  real k;
  real gain0_db, gain_edge_db, v_edge;
  real inverse_gain0, gain_bow;
  real swing;
  real beta [NETWORKS];
  real fc   [NETWORKS];
  real eps  [NETWORKS];
  real slew [NETWORKS];
  real t_ph1, t_ph2;
  real comp_offset;
  real noise_rms;
  int  seed;

  bit use_coefficients, use_gain, use_settling, use_phase_end, use_slew;
  bit use_clipping, use_offset, use_noise;

  // ------------------------------------------------------------------ loop state
  real u;          // input sampled at t(n), FS
  real x1;         // INT1 output, FS
  real x1_sampled; // x1(n), as the adder and C0 saw it
  real w;          // INT2 output, FS
  real v;          // adder output, FS
  int  y;          // quantizer decision, +1 or -1

  // ===========================================================================
  // Parameter plusargs
  // ===========================================================================

  task automatic take(input string name, inout bit group_on, inout int count, output real value);
    bit present;
    present = $value$plusargs({name, "=%g"}, value);
    if (present) begin
      count++;
      group_on = 1;
    end
  endtask

  // A group is on when any of its values is given, and then needs all of them
  task automatic check_group(input string group, input bit group_on, input int count, input int expected);
    if (group_on && count != expected)
      $fatal(1, "%s needs all %0d of its values, got %0d", group, expected, count);
  endtask

  task read_figures;
    int count;
    bit need_k;

    count = 0;
    take("a0", use_coefficients, count, a0);
    take("b0", use_coefficients, count, b0);
    take("a1", use_coefficients, count, a1);
    take("b1", use_coefficients, count, b1);
    take("a2", use_coefficients, count, a2);
    take("c0", use_coefficients, count, c0);
    take("c1_r0", use_coefficients, count, c1_r0);
    take("c1_r1", use_coefficients, count, c1_r1);
    check_group("coefficients", use_coefficients, count, 8);
    if (!use_coefficients) begin
      a0 = A0;  b0 = B0;  a1 = A1;  b1 = B1;
      a2 = A2;  c0 = C0;  c1_r0 = C1_RANGE0;  c1_r1 = C1_RANGE1;
    end

    count = 0;
    take("gain0_db", use_gain, count, gain0_db);
    take("gain_edge_db", use_gain, count, gain_edge_db);
    take("v_edge", use_gain, count, v_edge);
    for (int net = 0; net < NETWORKS; net++)
      take({"beta_", network_name(net)}, use_gain, count, beta[net]);
    check_group("gain", use_gain, count, 3 + NETWORKS);

    count = 0;
    for (int net = 0; net < NETWORKS; net++)
      take({"fc_", network_name(net)}, use_settling, count, fc[net]);
    check_group("settling", use_settling, count, NETWORKS);

    count = 0;
    for (int net = 0; net < NETWORKS; net++)
      take({"eps_", network_name(net)}, use_phase_end, count, eps[net]);
    check_group("phase end", use_phase_end, count, NETWORKS);
    if (use_phase_end && !use_settling)
      $fatal(1, "the phase-end errors need the settling group");

    count = 0;
    for (int net = 0; net < NETWORKS; net++)
      take({"slew_", network_name(net)}, use_slew, count, slew[net]);
    check_group("slew", use_slew, count, NETWORKS);

    count = 0;
    take("swing", use_clipping, count, swing);
    check_group("clipping", use_clipping, count, 1);

    count = 0;
    take("comp_offset", use_offset, count, comp_offset);
    check_group("offset", use_offset, count, 1);

    count = 0;
    take("noise_rms", use_noise, count, noise_rms);
    check_group("noise", use_noise, count, 1);
    seed = 1;
    void'($value$plusargs("seed=%d", seed));

    if (use_gain) begin
      inverse_gain0 = 10.0 ** (-gain0_db / 20.0);
      gain_bow      = 10.0 ** ((gain0_db - gain_edge_db) / 20.0) - 1.0;
    end

    need_k = use_gain || use_slew || use_clipping || use_offset;
    if (!$value$plusargs("k=%g", k)) begin
      if (need_k)
        $fatal(1, "gain, slew, clipping and offset need the state scale k");
      k = 0.421;
    end
    if (k <= 0.0)
      $fatal(1, "k must be positive, got %g", k);

    if (use_settling || use_slew) begin
      if (!$value$plusargs("t_ph1=%g", t_ph1) || !$value$plusargs("t_ph2=%g", t_ph2))
        $fatal(1, "settling and slew need the phase times t_ph1 and t_ph2");
      if (t_ph1 <= 0.0 || t_ph2 <= 0.0)
        $fatal(1, "phase times must be positive, got %g and %g", t_ph1, t_ph2);
    end
  endtask

  initial read_figures();

  // ===========================================================================
  // OTA
  // ===========================================================================

  // 1 / A rises with the square of the output level l per side,
  //   1 / A(l) = (1 / A0) (1 + bow (l / v_edge)^2),
  // with bow set so that the gain is gain_edge_db at v_edge. The virtual
  // ground error g(x) is the integral of dx / A from 0 to x FS.

  function real ground_error(input real x, input real scale);
    real level;
    level = scale * x / (2.0 * v_edge);
    return inverse_gain0 * x * (1.0 + gain_bow * level * level / 3.0);
  endfunction

  // Charge balance at the virtual ground with the branch switched in:
  //   out - start = charge - (g(out) - g(start)) / beta - g(start) (1 / beta - 1)
  // The last term is the leak of the held charge, the middle one the loss on
  // the transferred charge. Two fixed-point steps are enough, because g
  // changes by about 1 / A per FS.
  function real static_output(input real start, input real charge, input int net,
                              input real scale);
    real out, held;
    held = ground_error(start, scale);
    out  = start + charge;
    repeat (2)
      out = start + charge - (ground_error(out, scale) - held) / beta[net]
            - held * (1.0 / beta[net] - 1.0);
    return out;
  endfunction

  // Single-pole settling over the phase, slewing first when the step exceeds
  // slew x tau, then settling from slew x tau for the rest of the phase.
  // Without slewing, a measured phase-end error replaces the single pole,
  // because the boosted OTAs overshoot at some corners and creep at others.
  function real settle(input real start, input real target, input int net,
                       input real scale, input real phase_time);
    real step, size, direction, tau, rate, slew_time;
    step      = target - start;
    size      = (step < 0.0) ? -step : step;
    direction = (step < 0.0) ? -1.0 : 1.0;
    tau       = use_settling ? 1.0 / (2.0 * PI * fc[net]) : 0.0;
    if (use_slew) begin
      rate = slew[net] / scale;
      if (size > rate * tau) begin
        slew_time = size / rate - tau;
        if (phase_time <= slew_time)
          return start + direction * rate * phase_time;
        return target - direction * rate * tau * E ** (-(phase_time - slew_time) / tau);
      end
    end
    if (tau == 0.0)
      return target;
    if (use_phase_end)
      return target + step * eps[net];
    return target - step * E ** (-phase_time / tau);
  endfunction

  function real clip(input real x, input real scale);
    real limit;
    limit = 2.0 * swing / scale;
    if (x > limit)
      return limit;
    if (x < -limit)
      return -limit;
    return x;
  endfunction

  // One phase of an OTA in network net, from start with charge (FS) to move
  function real transfer(input real start, input real charge, input int net,
                         input real scale, input real phase_time);
    real out;
    out = start + charge;
    if (use_gain)
      out = static_output(start, charge, net, scale);
    if (use_settling || use_slew)
      out = settle(start, out, net, scale, phase_time);
    if (use_clipping)
      out = clip(out, scale);
    return out;
  endfunction

  // ===========================================================================
  // Loop
  // ===========================================================================

  function real gaussian;
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function int decide(input real level);
    real threshold;
    threshold = use_offset ? -comp_offset / (ADDER_X1 * k) : 0.0;
    return (level >= threshold) ? 1 : -1;
  endfunction

  // PH2(n) ends at the rising edge: INT1 has taken -C1 w(n-1), the adder
  // has tracked A2 u(n) + x1(n) from reset, and the quantizer decides
  always @(posedge CLK) begin
    u = (INP - INN) / FULL_SCALE;
    if (use_noise)
      u = u + noise_rms * gaussian();

    if (!RST_N) begin
      x1 = 0.0;
      w  = 0.0;
    end else begin
      x1 = transfer(x1, -(RANGE ? c1_r1 : c1_r0) * w,
                    RANGE ? INT1_PH2_R1 : INT1_PH2_R0, k, t_ph2);
    end

    v = transfer(0.0, a2 * u + x1, ADDER_PH2, ADDER_X1 * k, t_ph2);
    y = decide(v);
    Y <= (y > 0);
    x1_sampled = x1;
  end

  // PH1(n+1) ends at the falling edge: INT2 takes C0 x1(n) and A1 u - B1 y,
  // INT1 takes A0 u - B0 y
  always @(negedge CLK) begin
    if (!RST_N) begin
      x1 = 0.0;
      w  = 0.0;
    end else begin
      w  = transfer(w, c0 * x1_sampled + a1 * u - b1 * y, RANGE ? INT2_PH1_R1 : INT2_PH1_R0, k, t_ph1);
      x1 = transfer(x1, a0 * u - b0 * y, INT1_PH1, k, t_ph1);
    end
  end

endmodule
