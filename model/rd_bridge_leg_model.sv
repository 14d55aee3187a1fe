// =============================================================================
// rd_bridge_leg_model.sv: bridge half, switch pair with dead time
// =============================================================================
`timescale 1ns/1ps

module rd_bridge_leg_model (
  input  logic in,
  input  logic ben,
  input  logic step_close,     // closes the mean of the past step
  input  real  current,        // out of OUT into the receiver
  output real  out_mean,       // time-weighted OUT over the past step
  output real  out_now
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  real pvdd       = 1.8;
  real ron_p      = 2.0;
  real ron_n      = 1.4;
  real delay_rise = 6.4e-9;    // IN to OUT at half supply
  real delay_fall = 7.1e-9;
  real dead_rise  = 5.9e-9;    // NMOS off to PMOS on
  real dead_fall  = 6.1e-9;    // PMOS off to NMOS on
  real diode      = 0.65;
  real cout       = 0.5e-12;   // OUT strap, slews the output in dead time
  real dt         = 10e-9;

  // ---------------------------------------------------------------------------
  // Switch state and the running integral of OUT
  // ---------------------------------------------------------------------------
  logic p_on, n_on, command;
  real integral, last_time, dead_start, dead_from;

  initial begin
    p_on = 0; n_on = 1; command = 0;
    integral = 0; last_time = 0; out_mean = 0; out_now = 0;
    dead_start = 0; dead_from = 0;
  end

  // Output in each state. In dead time OUT slews from where it was at the
  // rate the receiver current gives the strap, until a body diode clamps it.
  function automatic real level_at(input real t);
    real clamp, slope, v;
    if (p_on && !n_on) return pvdd - current * ron_p;
    if (n_on && !p_on) return -current * ron_n;
    if (p_on && n_on)  return pvdd * ron_n / (ron_p + ron_n);
    clamp = (current > 0.0) ? -diode : pvdd + diode;
    slope = -current / cout;
    v = dead_from + slope * (t - dead_start);
    if ((slope < 0.0 && v < clamp) || (slope > 0.0 && v > clamp)) v = clamp;
    return v;
  endfunction

  // Exact integral of the present state from a to b (a ramp and a flat part at most)
  function automatic real area(input real a, input real b);
    real clamp, slope, t_clamp, va;
    if (b <= a) return 0.0;
    if (p_on || n_on) return level_at(a) * (b - a);
    clamp = (current > 0.0) ? -diode : pvdd + diode;
    slope = -current / cout;
    t_clamp = (slope == 0.0) ? 1.0e9 : dead_start + (clamp - dead_from) / slope;
    if (t_clamp <= a) return clamp * (b - a);
    if (t_clamp >= b) return 0.5 * (level_at(a) + level_at(b)) * (b - a);
    va = level_at(a);
    return 0.5 * (va + clamp) * (t_clamp - a) + clamp * (b - t_clamp);
  endfunction

  task automatic settle_to(input real t);
    integral = integral + area(last_time, t);
    last_time = t;
  endtask

  task automatic switch_p(input logic value);
    real t;
    t = $realtime * 1e-9;
    settle_to(t);
    if (!value && !n_on) begin dead_start = t; dead_from = level_at(t); end
    p_on = value;
    out_now = level_at(t);
  endtask

  task automatic switch_n(input logic value);
    real t;
    t = $realtime * 1e-9;
    settle_to(t);
    if (!value && !p_on) begin dead_start = t; dead_from = level_at(t); end
    n_on = value;
    out_now = level_at(t);
  endtask

  // ---------------------------------------------------------------------------
  // Non-overlap: the on-going switch waits for the dead time
  // ---------------------------------------------------------------------------
  // BEN low forces the command low through the NAND, so it takes the same path.
  always @(in or ben) begin
    if ((in & ben) != command) begin
      command = in & ben;
      if (command) begin
        fork
          begin #((delay_rise - dead_rise) * 1e9); if (command) switch_n(1'b0); end
          begin #(delay_rise * 1e9); if (command) switch_p(1'b1); end
        join_none
      end else begin
        fork
          begin #((delay_fall - dead_fall) * 1e9); if (!command) switch_p(1'b0); end
          begin #(delay_fall * 1e9); if (!command) switch_n(1'b1); end
        join_none
      end
    end
  end

  always @(step_close) begin : close
    real t;
    t = $realtime * 1e-9;
    settle_to(t);
    out_mean = integral / dt;
    integral = 0.0;
    out_now = level_at(t);
  end

endmodule
