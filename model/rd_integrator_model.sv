// =============================================================================
// rd_integrator_model.sv: summing nodes, OTA with CMFB, Cint
// =============================================================================
`timescale 1ns/1ps

module rd_integrator_model (
  input  logic step_integrate,
  input  logic on,
  input  logic mute,
  input  logic rst,
  input  real  vsp,             // source voltages, mean over the step
  input  real  vsn,
  input  real  outp_mean,       // bridge outputs, mean over the step
  input  real  outn_mean,
  output real  intp,
  output real  intn,
  output real  intp_start,
  output real  intn_start
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  real vdd        = 1.8;
  real vcm        = 0.9;
  real rs         = 10e3;       // bench source resistor
  real rin        = 88.5e3;     // 9 units
  real rmute      = 0.37e3;     // mute switch, on
  real rfb        = 393e3;      // 40 units
  real rrep       = 98.7e3;     // replica, 10 units and its switch
  real rrst       = 3e3;        // reset switch
  real cint       = 12.5e-12;
  real ccm        = 50e-12;
  real cout       = 0.5e-12;    // comparator gates, sense bypass and wires
  real gm         = 90e-6;      // differential current into INTP per volt at the summing nodes
  real tau_ota    = 0.0;        // pole of that current
  real imax       = 7.5e-6;     // that current at full unbalance
  real gout       = 0.3e-6;     // output conductance, a side
  real gcm        = 100e-6;     // CMFB current a side per volt of output common mode
  real tau_cm     = 0.32e-6;    // CMFB pole
  real out_low    = 0.3;
  real out_high   = 1.5;
  real offset     = 0.0;        // OTA input offset, sa minus sb
  real dt         = 10e-9;
  integer limits  = 1;          // 0 turns the output limits off
  real clamp_high = 0.675;      // overload clamp taps, fractions of vdd
  real clamp_low  = 0.325;
  real clamp_i    = 2.5e-6;     // switched into a summing node past a tap
  integer clamps  = 1;          // 0 turns the overload clamps off
  integer cm_path = 1;          // 0 holds the output common mode at VCM

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  // Differential and common-mode halves of a symmetric circuit: summing
  // nodes (sd, sc), outputs (od, oc) and the CMFB control (xc).
  real sd, od, sc, oc, xc, id;

  initial begin
    sd = 0; od = 0; sc = 0; oc = 0; xc = 0; id = 0;
    intp = 0; intn = 0; intp_start = 0; intn_start = 0;
  end

  always @(step_integrate) begin : advance
    real g_in, g_fb, g_rst, g_rep, g_m, x, a11, a12, a21, a22, b1, b2, det, k, c;
    real kx, cx, vin_d, vin_c, vfb_d, vfb_c, p, n, ia, ib;

    intp_start = intp;
    intn_start = intn;

    if (!on) begin
      sd = 0; od = 0; sc = vcm; oc = vcm; xc = 0; id = 0;
    end else begin
      g_in  = mute ? 0.0 : 1.0 / (rs + rin + rmute);
      g_fb  = 1.0 / rfb;
      g_rst = rst ? 1.0 / rrst : 0.0;
      g_rep = mute ? 1.0 / (2.0 * rrep) : 0.0;
      vin_d = vsp - vsn;
      vin_c = 0.5 * (vsp + vsn);
      vfb_d = outp_mean - outn_mean;
      vfb_c = 0.5 * (outp_mean + outn_mean);

      // overload clamps, decided on the outputs at the start of the step:
      // current into sa lowers INTN, into sb lowers INTP
      ia = 0.0;
      ib = 0.0;
      if (clamps) begin
        if (intn > clamp_high * vdd) ia = clamp_i;
        else if (intn < clamp_low * vdd) ia = -clamp_i;
        if (intp > clamp_high * vdd) ib = clamp_i;
        else if (intp < clamp_low * vdd) ib = -clamp_i;
      end

      // OTA current compresses towards imax, taken as a secant over the step
      x = sd + offset;
      g_m = (imax <= 0.0 || x == 0.0) ? gm : imax * $tanh(gm * x / imax) / x;

      // differential half, backward Euler, the OTA current lagging by its pole
      k   = dt * g_m / (tau_ota + dt);
      c   = (tau_ota * id + dt * g_m * offset) / (tau_ota + dt);
      a11 = cint + ccm + dt * (g_in + g_fb + g_rst + 2.0 * g_rep);
      a12 = cint + dt * g_rst;
      b1  = (cint + ccm) * sd + cint * od + dt * (g_in * vin_d - g_fb * vfb_d + ia - ib);
      a21 = cint - 2.0 * dt * k + dt * g_rst;
      a22 = cint + cout + dt * (gout + g_rst);
      b2  = cint * sd + (cint + cout) * od + 2.0 * dt * c;
      det = a11 * a22 - a12 * a21;
      sd  = (b1 * a22 - a12 * b2) / det;
      od  = (a11 * b2 - a21 * b1) / det;
      id  = k * sd + c;

      // common-mode half, the CMFB pole folded in
      if (cm_path) begin
        kx  = dt / (tau_cm + dt);
        cx  = tau_cm * xc / (tau_cm + dt) - kx * vcm;
        a11 = cint + ccm + dt * (g_in + g_fb + g_rst);
        a12 = -cint - dt * g_rst;
        b1  = (cint + ccm) * sc - cint * oc + dt * (g_in * vin_c + g_fb * vfb_c
                                                   + 0.5 * (ia + ib));
        a21 = -cint - dt * g_rst;
        a22 = cint + cout + dt * (g_rst + gcm * kx);
        b2  = -cint * sc + (cint + cout) * oc - dt * gcm * cx;
        det = a11 * a22 - a12 * a21;
        sc  = (b1 * a22 - a12 * b2) / det;
        oc  = (a11 * b2 - a21 * b1) / det;
        xc  = kx * oc + cx;
      end else begin
        oc = vcm;
        sc = (g_in * vin_c + g_fb * vfb_c) / (g_in + g_fb);
      end

      // output limits of the folded cascode
      p = oc + 0.5 * od;
      n = oc - 0.5 * od;
      if (limits) begin
        p = (p < out_low) ? out_low : ((p > out_high) ? out_high : p);
        n = (n < out_low) ? out_low : ((n > out_high) ? out_high : n);
        od = p - n;
        oc = 0.5 * (p + n);
      end
    end

    intp = oc + 0.5 * od;
    intn = oc - 0.5 * od;
  end

endmodule
