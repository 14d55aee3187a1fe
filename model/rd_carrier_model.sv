// =============================================================================
// rd_carrier_model.sv: triangle carrier, CLK and clock watchdog
// =============================================================================
`timescale 1ns/1ps

module rd_carrier_model (
  input  logic on,
  input  logic stop,
  input  logic step_carrier,
  output logic clk,
  output logic clkbad
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  real vdd              = 1.8;
  real frequency        = 400e3;
  real low_over_vdd     = 0.35;
  real high_over_vdd    = 0.65;
  real first_rise       = 0.5e-6;   // ON to the first CLK rise
  real watchdog_periods = 4.5;
  real dt               = 10e-9;

  // ---------------------------------------------------------------------------
  // Step segment read by the comparators
  // ---------------------------------------------------------------------------
  // Each call fills the coming step [now, now + dt]: its end values and one
  // vertex at most, so CLK edges can be placed at their exact times ahead.
  real tri_start, tri_end, vertex_time, vertex_value;
  logic has_vertex;

  real phase;           // 0 to 1, rising half first
  real last_rise;
  real start_at;
  logic running;

  function automatic real level(input real p);
    real low, high;
    low  = low_over_vdd * vdd;
    high = high_over_vdd * vdd;
    return (p < 0.5) ? low + (high - low) * 2.0 * p : high - (high - low) * 2.0 * (p - 0.5);
  endfunction

  // CLKBAD rises after a zero delay, so the sequencer's reset sees a rising edge
  initial begin
    clk = 0;
    #0 clkbad = 1;
  end

  initial begin
    phase = 0;
    running = 0;
    last_rise = -1.0;
    start_at = 1.0e9;
    tri_start = 0; tri_end = 0; vertex_time = 0; vertex_value = 0; has_vertex = 0;
  end

  always @(posedge on) start_at = $realtime * 1e-9 + first_rise;

  always @(negedge on) begin
    running = 0;
    phase = 0;
    start_at = 1.0e9;
  end

  // ---------------------------------------------------------------------------
  // Phase advance over the coming step
  // ---------------------------------------------------------------------------
  always @(step_carrier) begin : advance
    real now, t0, t1, p0, p1, crossing;
    now = $realtime * 1e-9;
    t0 = now;
    t1 = now + dt;
    has_vertex = 0;

    if (!running && on && !stop && t1 > start_at) begin
      running = 1;
      phase = 0;
      t0 = (start_at > now) ? start_at : now;
      schedule_clk(1'b1, t0 - now);
      last_rise = t0;
    end

    if (!running || stop || !on) begin
      tri_start = on ? ((running) ? level(phase) : 0.0) : 0.0;
      tri_end   = tri_start;
    end else begin
      p0 = phase;
      p1 = phase + (t1 - t0) * frequency;
      tri_start = (t0 > now) ? level(0.0) : level(p0);
      if (p0 < 0.5 && p1 >= 0.5) begin
        crossing = t0 + (0.5 - p0) / frequency;
        has_vertex = 1;
        vertex_time = crossing;
        vertex_value = high_over_vdd * vdd;
        schedule_clk(1'b0, crossing - now);
      end else if (p1 >= 1.0) begin
        crossing = t0 + (1.0 - p0) / frequency;
        has_vertex = 1;
        vertex_time = crossing;
        vertex_value = low_over_vdd * vdd;
        schedule_clk(1'b1, crossing - now);
        last_rise = crossing;
        p1 = p1 - 1.0;
      end
      phase = p1;
      tri_end = level(phase);
    end

    // Watchdog: high until the first CLK rise, and after a stopped carrier
    if (clkbad == 0 && (!on || (last_rise >= 0 && t1 - last_rise > watchdog_periods / frequency)))
      clkbad = 1;
  end

  task automatic schedule_clk(input logic value, input real delay);
    fork
      begin
        #(delay * 1e9);
        clk = value;
        if (value) clkbad = 0;
      end
    join_none
  endtask

endmodule
