// =============================================================================
// pll_filter.sv: loop filter transimpedance, stepped in closed form
// =============================================================================
`timescale 1ps/1fs

module pll_filter (
  input  real  current,
  input  logic preset,
  input  logic sample,
  output real  vd = 0.0,
  output logic strobe = 0
);

  localparam real PS     = 1e-12;
  localparam real SETTLE = 0.001;

  real r3;
  real c2;
  real tau_p;
  real tau_o;
  real vd_max;
  real vd_min;
  bit  configured;
  int  failures;

  // -------------------------------------------------------------------------
  // state
  // -------------------------------------------------------------------------
  // The pump current passes the third pole (2 C1 Rx) as i_pole, the op-amp
  // with R3 and C2 gives u = 2 R3 i_pole + v_c2, and the op-amp's own pole
  // (tau_o) gives vd. v_c2 is the sum of both sides' C2 voltages.
  real i_pole;
  real v_c2;
  real v_out;
  real input_current;
  bit  shorted;
  real t_state;
  real clipped_time;
  int  clip_events;

  function automatic void fail(input string message);
    failures++;
    if (failures <= 20) $error("model filter: %s at %0.3f ns", message, $realtime / 1e3);
  endfunction

  task automatic configure(input real r3_ohm, input real c2_f, input real tau_p_s,
                           input real tau_o_s, input real vd_min_v, input real vd_max_v);
    if (!(r3_ohm > 0.0 && c2_f > 0.0 && tau_p_s > 0.0 && tau_o_s > 0.0 && vd_min_v < vd_max_v))
      fail($sformatf("parameters out of range: r3 %g, c2 %g, tau_p %g, tau_o %g, swing %g..%g",
                     r3_ohm, c2_f, tau_p_s, tau_o_s, vd_min_v, vd_max_v));
    r3     = r3_ohm;
    c2     = c2_f;
    tau_p  = tau_p_s;
    tau_o  = tau_o_s;
    vd_min = vd_min_v;
    vd_max = vd_max_v;
    configured = 1;
  endtask

  // -------------------------------------------------------------------------
  // closed-form step
  // -------------------------------------------------------------------------
  // Exact for a constant current over the step. The poles may coincide, in
  // which case the op-amp term takes its repeated-pole form.
  function automatic real lag_of_decay(input real gain, input real dt);
    real ratio;
    ratio = tau_p - tau_o;
    if (ratio > 1e-6 * tau_p || ratio < -1e-6 * tau_p)
      return gain * tau_p / ratio * ($exp(-dt / tau_p) - $exp(-dt / tau_o));
    return gain * dt / tau_o * $exp(-dt / tau_o);
  endfunction

  function automatic void step(input real dt);
    real drive, pole_start, alpha, beta, gamma, ep, eo;

    if (dt <= 0.0) return;
    drive      = input_current;
    pole_start = i_pole - drive;
    ep         = $exp(-dt / tau_p);
    eo         = $exp(-dt / tau_o);

    if (shorted) begin
      alpha = 2.0 * r3 * drive;
      beta  = 0.0;
      gamma = 2.0 * r3 * pole_start;
    end else begin
      alpha = 2.0 * r3 * drive + v_c2 + 2.0 / c2 * pole_start * tau_p;
      beta  = 2.0 / c2 * drive;
      gamma = pole_start * (2.0 * r3 - 2.0 * tau_p / c2);
    end

    // u(t) = alpha + beta t + gamma exp(-t/tau_p) through 1/(1 + s tau_o)
    v_out = alpha + beta * (dt - tau_o)
          + lag_of_decay(gamma, dt)
          + (v_out - alpha + beta * tau_o) * eo;
    if (!shorted) v_c2 = v_c2 + 2.0 / c2 * (drive * dt + pole_start * tau_p * (1.0 - ep));
    i_pole = drive + pole_start * ep;
  endfunction

  // The op-amp output stops at its swing while C2 goes on integrating, as
  // the summing nodes leave vcm in the transistor filter. The output leaves
  // the rail only once C2 has given back what it took beyond it.
  function automatic void advance(input real t);
    if (!configured) return;
    step(t - t_state);
    if (v_out > vd_max || v_out < vd_min) begin
      clip_events++;
      clipped_time += t - t_state;
      v_out = v_out > vd_max ? vd_max : vd_min;
    end
    if (v_out != v_out || v_c2 != v_c2) fail("state is not a number");
    t_state = t;
    vd = v_out;
  endfunction

  // -------------------------------------------------------------------------
  // events
  // -------------------------------------------------------------------------
  always @(current or preset) begin
    advance($realtime * PS);
    input_current = current;
    if (preset === 1'b1) begin
      shorted = 1;
      v_c2 = 0.0;
    end else shorted = 0;
  end

  always @(preset) if ($realtime > 0) begin
    #(SETTLE);
    if ($isunknown(preset)) fail("preset unknown");
  end

  always @(sample) begin
    advance($realtime * PS);
    strobe = ~strobe;
  end

  function automatic real value_now();
    advance($realtime * PS);
    return v_out;
  endfunction

  // -------------------------------------------------------------------------
  // bench hook
  // -------------------------------------------------------------------------
  // Sets the control as if the filter had settled there with no current.
  task automatic set_vd(input real v);
    if (!configured) fail("set_vd before its parameters were loaded");
    if (v > vd_max || v < vd_min) fail($sformatf("set_vd(%g) outside the swing %g..%g", v, vd_min, vd_max));
    advance($realtime * PS);
    i_pole = input_current;
    v_c2   = shorted ? 0.0 : v;
    v_out  = v;
    vd     = v;
  endtask

endmodule
