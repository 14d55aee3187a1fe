// =============================================================================
// ridgedrive_model.sv: real-number model of the whole driver
// =============================================================================
`timescale 1ns/1ps

module ridgedrive_model (
  input  logic EN,
  input  logic TEST,
  input  logic CLKSTOP,        // holds the carrier, for clock-loss tests
  input  real  VSP,            // source voltages behind the 10 kohm resistors
  input  real  VSN,
  output logic ON,
  output logic BEN,
  output logic RST,
  output logic MUTE,
  output logic SEN,
  output logic CLK,
  output logic CLKBAD,
  output real  ILOAD,          // receiver current, OUTP to OUTN
  output real  VDIFF           // OUTP - OUTN, mean over the last step
);

  // ---------------------------------------------------------------------------
  // Step phases
  // ---------------------------------------------------------------------------
  // Every step ends with four phases 1 ps apart: the legs close their means,
  // the integrator and receiver advance, the comparators look for crossings
  // in the step just taken, and the carrier lays out the next step. A
  // comparator and leg delay longer than the step keeps every edge in the
  // future when it is scheduled.
  real  dt = 10e-9;
  logic step_close = 0, step_integrate = 0, step_compare = 0, step_carrier = 0;
  logic running = 0;

  real intp, intn, intp_start, intn_start;
  real outp_mean, outn_mean, outp_now, outn_now, leg_n_current;
  logic cmpp, cmpn;

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------
  rd_sequencer sequencer (
    .EN(EN), .TEST(TEST), .CLK(CLK), .CLKBAD(CLKBAD),
    .ON(ON), .BEN(BEN), .RST(RST), .MUTE(MUTE), .SEN(SEN));

  rd_carrier_model carrier (
    .on(ON), .stop(CLKSTOP), .step_carrier(step_carrier), .clk(CLK), .clkbad(CLKBAD));

  rd_integrator_model integrator (
    .step_integrate(step_integrate), .on(ON), .mute(MUTE), .rst(RST),
    .vsp(VSP), .vsn(VSN), .outp_mean(outp_mean), .outn_mean(outn_mean),
    .intp(intp), .intn(intn), .intp_start(intp_start), .intn_start(intn_start));

  rd_pwm_comparator_model comparator_p (
    .step_compare(step_compare), .in_start(intp_start), .in_end(intp),
    .tri_start(carrier.tri_start), .tri_end(carrier.tri_end), .has_vertex(carrier.has_vertex),
    .vertex_time(carrier.vertex_time), .vertex_value(carrier.vertex_value), .out(cmpp));

  rd_pwm_comparator_model comparator_n (
    .step_compare(step_compare), .in_start(intn_start), .in_end(intn),
    .tri_start(carrier.tri_start), .tri_end(carrier.tri_end), .has_vertex(carrier.has_vertex),
    .vertex_time(carrier.vertex_time), .vertex_value(carrier.vertex_value), .out(cmpn));

  rd_bridge_leg_model leg_p (
    .in(cmpp), .ben(BEN), .step_close(step_close), .current(ILOAD),
    .out_mean(outp_mean), .out_now(outp_now));

  rd_bridge_leg_model leg_n (
    .in(cmpn), .ben(BEN), .step_close(step_close), .current(leg_n_current),
    .out_mean(outn_mean), .out_now(outn_now));

  rd_receiver_model receiver (
    .step_integrate(step_integrate), .outp_mean(outp_mean), .outn_mean(outn_mean),
    .current(ILOAD));

  assign leg_n_current = -ILOAD;
  assign VDIFF = outp_mean - outn_mean;

  // ---------------------------------------------------------------------------
  // Parameters from the file named by +params=
  // ---------------------------------------------------------------------------
  task automatic load_parameters(input string path);
    integer fd, count;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("ridgedrive_model: cannot open %s", path);
      $fatal(1);
    end
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count == 2) set_parameter(name, value);
      else if (count != -1 && count != 0) begin
        $display("ridgedrive_model: unreadable line in %s", path);
        $fatal(1);
      end
    end
    $fclose(fd);
  endtask

  task automatic set_parameter(input string name, input real value);
    if (name == "dt") dt = value;
    else if (name == "vdd") begin
      integrator.vdd = value; carrier.vdd = value; leg_p.pvdd = value; leg_n.pvdd = value;
      comparator_p.vdd = value; comparator_n.vdd = value;
    end
    else if (name == "vcm") integrator.vcm = value;
    else if (name == "rs") integrator.rs = value;
    else if (name == "rin") integrator.rin = value;
    else if (name == "rmute") integrator.rmute = value;
    else if (name == "rfb") integrator.rfb = value;
    else if (name == "rrep") integrator.rrep = value;
    else if (name == "rrst") integrator.rrst = value;
    else if (name == "cint") integrator.cint = value;
    else if (name == "ccm") integrator.ccm = value;
    else if (name == "cout_int") integrator.cout = value;
    else if (name == "ota_gm") integrator.gm = value;
    else if (name == "ota_imax") integrator.imax = value;
    else if (name == "ota_tau") integrator.tau_ota = value;
    else if (name == "ota_gout") integrator.gout = value;
    else if (name == "ota_out_low") integrator.out_low = value;
    else if (name == "ota_out_high") integrator.out_high = value;
    else if (name == "ota_offset") integrator.offset = value;
    else if (name == "ota_limits") integrator.limits = $rtoi(value);
    else if (name == "clamp_high_over_vdd") integrator.clamp_high = value;
    else if (name == "clamp_low_over_vdd") integrator.clamp_low = value;
    else if (name == "clamp_current") integrator.clamp_i = value;
    else if (name == "clamps") integrator.clamps = $rtoi(value);
    else if (name == "cmfb_gm") integrator.gcm = value;
    else if (name == "cmfb_tau") integrator.tau_cm = value;
    else if (name == "cm_path") integrator.cm_path = $rtoi(value);
    else if (name == "carrier_frequency") carrier.frequency = value;
    else if (name == "carrier_low_over_vdd") carrier.low_over_vdd = value;
    else if (name == "carrier_high_over_vdd") carrier.high_over_vdd = value;
    else if (name == "carrier_first_rise") carrier.first_rise = value;
    else if (name == "carrier_watchdog") carrier.watchdog_periods = value;
    else if (name == "comparator_p_offset") comparator_p.offset = value;
    else if (name == "comparator_n_offset") comparator_n.offset = value;
    else if (name == "comparator_level_bottom") begin comparator_p.level_bottom = value; comparator_n.level_bottom = value; end
    else if (name == "comparator_level_top") begin comparator_p.level_top = value;   comparator_n.level_top = value;   end
    else if (name == "comparator_rise_bottom") begin comparator_p.rise_bottom = value; comparator_n.rise_bottom = value; end
    else if (name == "comparator_rise_middle") begin comparator_p.rise_middle = value; comparator_n.rise_middle = value; end
    else if (name == "comparator_rise_top") begin comparator_p.rise_top = value;    comparator_n.rise_top = value;    end
    else if (name == "comparator_fall_bottom") begin comparator_p.fall_bottom = value; comparator_n.fall_bottom = value; end
    else if (name == "comparator_fall_middle") begin comparator_p.fall_middle = value; comparator_n.fall_middle = value; end
    else if (name == "comparator_fall_top") begin comparator_p.fall_top = value;    comparator_n.fall_top = value;    end
    else if (name == "leg_ron_p") begin leg_p.ron_p = value;      leg_n.ron_p = value;      end
    else if (name == "leg_ron_n") begin leg_p.ron_n = value;      leg_n.ron_n = value;      end
    else if (name == "leg_delay_rise") begin leg_p.delay_rise = value; leg_n.delay_rise = value; end
    else if (name == "leg_delay_fall") begin leg_p.delay_fall = value; leg_n.delay_fall = value; end
    else if (name == "leg_dead_rise") begin leg_p.dead_rise = value;  leg_n.dead_rise = value;  end
    else if (name == "leg_dead_fall") begin leg_p.dead_fall = value;  leg_n.dead_fall = value;  end
    else if (name == "leg_diode") begin leg_p.diode = value;      leg_n.diode = value;      end
    else if (name == "leg_cout") begin leg_p.cout = value;       leg_n.cout = value;       end
    else if (name == "load_resistance") receiver.resistance = value;
    else if (name == "load_inductance") receiver.inductance = value;
    else begin
      $display("ridgedrive_model: unknown parameter %s", name);
      $fatal(1);
    end
  endtask

  initial begin : start
    string path;
    if (!$value$plusargs("params=%s", path)) begin
      $display("ridgedrive_model: no +params=FILE");
      $fatal(1);
    end
    load_parameters(path);
    integrator.dt = dt; carrier.dt = dt; receiver.dt = dt;
    comparator_p.dt = dt; comparator_n.dt = dt; leg_p.dt = dt; leg_n.dt = dt;
    running = 1;
  end

  initial begin : steps
    real next;
    wait (running);
    next = dt;
    forever begin
      #(next * 1e9 - $realtime);
      step_close = ~step_close;
      #0.001 step_integrate = ~step_integrate;
      #0.001 step_compare = ~step_compare;
      #0.001 step_carrier = ~step_carrier;
      next = next + dt;
    end
  end

endmodule
