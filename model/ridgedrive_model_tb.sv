// =============================================================================
// ridgedrive_model_tb.sv: stimulus and sampled record of the model
// =============================================================================
`timescale 1ns/1ps

module ridgedrive_model_tb;

  // ---------------------------------------------------------------------------
  // Stimulus, from plusargs (seconds and volts)
  // ---------------------------------------------------------------------------
  real stop_at    = 1e-3;
  real en_at      = 5e-6;
  real en_off_at  = -1.0;
  real test_at    = -1.0;
  real clkstop_at = -1.0;
  real clkstop_for = 0.0;
  real amplitude  = 0.0;      // VSP - VSN, peak
  real offset     = 0.0;      // VSP - VSN, DC
  real frequency  = 1e3;
  real sample     = 50e-9;
  string out_path = "model.dat";

  logic EN = 0, TEST = 0, CLKSTOP = 0;
  real VSP, VSN, ILOAD, VDIFF;
  logic ON, BEN, RST, MUTE, SEN, CLK, CLKBAD;

  ridgedrive_model dut (
    .EN(EN), .TEST(TEST), .CLKSTOP(CLKSTOP), .VSP(VSP), .VSN(VSN),
    .ON(ON), .BEN(BEN), .RST(RST), .MUTE(MUTE), .SEN(SEN), .CLK(CLK), .CLKBAD(CLKBAD),
    .ILOAD(ILOAD), .VDIFF(VDIFF));

  real vdd, vin, vdiff_sum;
  integer fd, steps_in_sample, steps_per_sample;

  initial begin
    void'($value$plusargs("stop=%f", stop_at));
    void'($value$plusargs("en_at=%f", en_at));
    void'($value$plusargs("en_off_at=%f", en_off_at));
    void'($value$plusargs("test_at=%f", test_at));
    void'($value$plusargs("clkstop_at=%f", clkstop_at));
    void'($value$plusargs("clkstop_for=%f", clkstop_for));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("sample=%f", sample));
    void'($value$plusargs("out=%s", out_path));
    VSP = 0; VSN = 0;
    wait (dut.running);
    vdd = dut.integrator.vdd;
    steps_per_sample = $rtoi(sample / dut.dt + 0.5);
    if (steps_per_sample < 1) steps_per_sample = 1;
    steps_in_sample = 0;
    vdiff_sum = 0;
    source(0.0);
    fd = $fopen(out_path, "w");
    if (fd == 0) begin
      $display("ridgedrive_model_tb: cannot write %s", out_path);
      $fatal(1);
    end
    $fwrite(fd, "time vdiff vin iload mute ben rst clk clkbad en intp intn outp\n");
  end

  task automatic source(input real t);
    vin = offset + ((t > 0.0) ? amplitude * $sin(2.0 * 3.14159265358979 * frequency * t) : 0.0);
    VSP = 0.5 * vdd + 0.5 * vin;
    VSN = 0.5 * vdd - 0.5 * vin;
  endtask

  // ---------------------------------------------------------------------------
  // Control waveforms
  // ---------------------------------------------------------------------------
  initial begin
    wait (dut.running);
    fork
      begin #(en_at * 1e9) EN = 1; end
      if (en_off_at > 0.0) begin #(en_off_at * 1e9) EN = 0; end
      if (test_at >= 0.0) begin #(test_at * 1e9) TEST = 1; end
      if (clkstop_at > 0.0) begin
        #(clkstop_at * 1e9) CLKSTOP = 1;
        #(clkstop_for * 1e9) CLKSTOP = 0;
      end
    join_none
    #(stop_at * 1e9);
    $fclose(fd);
    $finish;
  end

  // ---------------------------------------------------------------------------
  // Source at mid-step, record on a fixed grid
  // ---------------------------------------------------------------------------
  // The source is set at the step end for the step to come, at its midpoint.
  always @(dut.step_carrier) begin : record
    real t;
    t = $realtime * 1e-9 - 0.003e-9;
    vdiff_sum = vdiff_sum + VDIFF;
    steps_in_sample = steps_in_sample + 1;
    if (steps_in_sample == steps_per_sample) begin
      $fwrite(fd, "%.9e %.6e %.6e %.6e %.3f %.3f %.3f %.3f %.3f %.3f %.6e %.6e %.6e\n",
              t, vdiff_sum / steps_in_sample, vin, ILOAD, MUTE * vdd, BEN * vdd, RST * vdd,
              CLK * vdd, CLKBAD * vdd, EN * vdd, dut.intp, dut.intn, dut.outp_now);
      steps_in_sample = 0;
      vdiff_sum = 0;
    end
    source(t + 0.5 * dut.dt);
  end

endmodule
