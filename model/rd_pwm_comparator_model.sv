// =============================================================================
// rd_pwm_comparator_model.sv: PWM comparator, crossing plus edge delay
// =============================================================================
`timescale 1ns/1ps

module rd_pwm_comparator_model (
  input  logic step_compare,
  input  real  in_start,        // integrator output over the past step
  input  real  in_end,
  input  real  tri_start,       // carrier over the same step
  input  real  tri_end,
  input  logic has_vertex,
  input  real  vertex_time,
  input  real  vertex_value,
  output logic out
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // Delays at the bottom, middle and top of the carrier range; a crossing
  // between them takes the quadratic through the three.
  real vdd          = 1.8;
  real offset       = 0.0;      // input-referred, adds to INP
  real level_bottom = 0.65;
  real level_top    = 1.15;
  real rise_bottom  = 19.4e-9;
  real rise_middle  = 19.4e-9;
  real rise_top     = 19.4e-9;
  real fall_bottom  = 16.7e-9;
  real fall_middle  = 16.7e-9;
  real fall_top     = 16.7e-9;
  real dt           = 10e-9;

  logic state;

  initial begin
    out = 0;
    state = 0;
  end

  function automatic real delay_at(input real level, input real bottom, input real middle,
                                   input real top);
    real x0, x1, x2, x;
    x0 = level_bottom;
    x1 = vdd / 2.0;
    x2 = level_top;
    x = (level < x0) ? x0 : ((level > x2) ? x2 : level);
    return bottom * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
         + middle * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
         + top    * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
  endfunction

  // ---------------------------------------------------------------------------
  // Crossings within one linear piece of the step
  // ---------------------------------------------------------------------------
  task automatic piece(input real t0, input real t1, input real a0, input real a1,
                       input real c0, input real c1);
    real d0, d1, frac, at, level, delay, now;
    d0 = a0 + offset - c0;
    d1 = a1 + offset - c1;
    if ((d1 > 0.0) != state) begin
      frac  = (d0 == d1) ? 1.0 : d0 / (d0 - d1);
      frac  = (frac < 0.0) ? 0.0 : ((frac > 1.0) ? 1.0 : frac);
      at    = t0 + frac * (t1 - t0);
      level = c0 + frac * (c1 - c0);
      state = (d1 > 0.0);
      delay = state ? delay_at(level, rise_bottom, rise_middle, rise_top)
                    : delay_at(level, fall_bottom, fall_middle, fall_top);
      now = $realtime * 1e-9;
      drive(state, (at + delay > now) ? at + delay - now : 0.0);
    end
  endtask

  task automatic drive(input logic value, input real wait_s);
    fork
      begin
        #(wait_s * 1e9);
        out = value;
      end
    join_none
  endtask

  always @(step_compare) begin : compare
    real t1, t0, mid;
    t1 = $realtime * 1e-9;
    t0 = t1 - dt;
    if (has_vertex && vertex_time > t0 && vertex_time < t1) begin
      mid = in_start + (vertex_time - t0) / dt * (in_end - in_start);
      piece(t0, vertex_time, in_start, mid, tri_start, vertex_value);
      piece(vertex_time, t1, mid, in_end, vertex_value, tri_end);
    end else begin
      piece(t0, t1, in_start, in_end, tri_start, tri_end);
    end
  end

endmodule
