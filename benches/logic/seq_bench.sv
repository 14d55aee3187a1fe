// =============================================================================
// seq_bench.sv: self-checking sequencer bench around the model
// =============================================================================
`timescale 1ns/1ps

module seq_bench;

  logic EN = 0, TEST = 0, CLKSTOP = 0;
  real  VSP, VSN, ILOAD, VDIFF;
  logic ON, BEN, RST, MUTE, SEN, CLK, CLKBAD;

  ridgedrive_model dut (
    .EN(EN), .TEST(TEST), .CLKSTOP(CLKSTOP), .VSP(VSP), .VSN(VSN),
    .ON(ON), .BEN(BEN), .RST(RST), .MUTE(MUTE), .SEN(SEN), .CLK(CLK), .CLKBAD(CLKBAD),
    .ILOAD(ILOAD), .VDIFF(VDIFF));

  integer checks = 0, failures = 0;
  real    period_ns;

  // ---------------------------------------------------------------------------
  // Check helpers
  // ---------------------------------------------------------------------------
  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  task automatic check_safe(input string when);
    check(BEN === 1'b0, {when, ": BEN low"});
    check(RST === 1'b1, {when, ": RST high"});
    check(MUTE === 1'b1, {when, ": MUTE high"});
  endtask

  task automatic check_running(input string when);
    check(ON === 1'b1, {when, ": ON high"});
    check(BEN === 1'b1, {when, ": BEN high"});
    check(RST === 1'b0, {when, ": RST low"});
    check(MUTE === 1'b0, {when, ": MUTE low"});
  endtask

  task automatic wait_periods(input real periods);
    #(periods * period_ns);
  endtask

  // ---------------------------------------------------------------------------
  // CLK edge count and output edge times
  // ---------------------------------------------------------------------------
  integer clk_rises = 0;
  realtime last_clk_rise = 0, ben_rise = -1, ben_fall = -1, rst_rise = -1, rst_fall = -1;
  realtime mute_rise = -1, mute_fall = -1, on_fall = -1, clkbad_rise = -1;
  integer rises_at_ben = 0, rises_at_mute = 0, rises_at_mute_rise = 0, rises_at_ben_fall = 0;

  always @(posedge CLK) begin
    clk_rises = clk_rises + 1;
    last_clk_rise = $realtime;
  end
  always @(posedge BEN) begin ben_rise = $realtime; rises_at_ben = clk_rises; end
  always @(negedge BEN) begin ben_fall = $realtime; rises_at_ben_fall = clk_rises; end
  always @(posedge RST) rst_rise = $realtime;
  always @(negedge RST) rst_fall = $realtime;
  always @(posedge MUTE) begin mute_rise = $realtime; rises_at_mute_rise = clk_rises; end
  always @(negedge MUTE) begin mute_fall = $realtime; rises_at_mute = clk_rises; end
  always @(negedge ON) on_fall = $realtime;
  always @(posedge CLKBAD) clkbad_rise = $realtime;

  // ---------------------------------------------------------------------------
  // Invariants at every model step
  // ---------------------------------------------------------------------------
  // The legs never run with Cint shorted or unmuted while off, and every
  // output is known. Icarus 13 reads $isunknown of a concatenation of nets
  // as true, so the reduction XOR stands in.
  integer samples = 0, open_loop = 0, unmuted_off = 0, unknown = 0, off_current = 0;
  bit     armed = 0;

  always @(dut.step_carrier) if (armed) begin
    samples = samples + 1;
    if (BEN === 1'b1 && RST !== 1'b0) open_loop = open_loop + 1;
    if (BEN !== 1'b1 && MUTE !== 1'b1) unmuted_off = unmuted_off + 1;
    if ((^{ON, BEN, RST, MUTE, SEN}) === 1'bx) unknown = unknown + 1;
    if (ON === 1'b0 && (ILOAD > 1e-6 || ILOAD < -1e-6) && $realtime - on_fall > 200e3)
      off_current = off_current + 1;
  end

  // ---------------------------------------------------------------------------
  // Inputs shorted at VCM
  // ---------------------------------------------------------------------------
  initial begin
    VSP = 0; VSN = 0;
    wait (dut.running);
    VSP = dut.integrator.vcm;
    VSN = dut.integrator.vcm;
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin : script
    realtime t_en, t_edge;
    integer start_rises, k;

    wait (dut.running);
    period_ns = 1e9 / dut.carrier.frequency;
    armed = 1;

    // Power-up with EN low
    #(4 * period_ns);
    check(ON === 1'b0, "power-up: ON low");
    check(CLKBAD === 1'b1, "power-up: CLKBAD high with no carrier");
    check(SEN === 1'b0, "power-up: SEN low");
    check_safe("power-up");

    // Enable
    EN = 1;
    t_en = $realtime;
    start_rises = clk_rises;
    #20;
    check(ON === 1'b1, "enable: ON follows EN at once");
    wait_periods(30);
    check(ben_rise > t_en, "enable: BEN rose");
    check(rises_at_ben - start_rises >= 9 && rises_at_ben - start_rises <= 15,
          $sformatf("enable: BEN after %0d periods, expected 9 to 15", rises_at_ben - start_rises));
    check(ben_rise - rst_fall < 1.0 && rst_fall - ben_rise < 1.0,
          "enable: RST falls with BEN on one edge");
    check(ben_rise - last_clk_rise_at(ben_rise) < 50.0, "enable: BEN rises at a valley");
    check(rises_at_mute - rises_at_ben == 8,
          $sformatf("enable: MUTE released %0d periods after BEN, expected 8", rises_at_mute - rises_at_ben));
    check(rises_at_mute - start_rises >= 17 && rises_at_mute - start_rises <= 24,
          $sformatf("enable: MUTE released %0d periods after EN, expected about 20",
                    rises_at_mute - start_rises));
    wait_periods(30);
    check_running("running");
    check(ILOAD * 200.0 < 10e-3 && ILOAD * 200.0 > -10e-3, "running: receiver within 10 mV at idle");

    // TEST at four carrier phases
    for (k = 0; k < 4; k = k + 1) begin
      @(posedge CLK);
      #(k * period_ns / 4.0 + 37.0);
      TEST = 1;
      wait_periods(4);
      check(MUTE === 1'b1, $sformatf("test at phase %0d/4: MUTE held", k));
      check(SEN === 1'b1, $sformatf("test at phase %0d/4: SEN high", k));
      check(BEN === 1'b1 && RST === 1'b0, $sformatf("test at phase %0d/4: loop kept closed", k));
      #(period_ns / 3.0);
      TEST = 0;
      wait_periods(4);
      check(MUTE === 1'b0, $sformatf("test at phase %0d/4: MUTE released", k));
      check(SEN === 1'b0, $sformatf("test at phase %0d/4: SEN low", k));
    end

    // EN glitches low while running, across a valley and between two
    @(posedge CLK);
    #(period_ns - 60.0);
    EN = 0;
    #150;
    EN = 1;
    wait_periods(45);
    check_running("after an EN glitch across a valley");
    @(posedge CLK);
    #(0.4 * period_ns);
    EN = 0;
    #150;
    EN = 1;
    wait_periods(45);
    check_running("after an EN glitch between valleys");

    // Disable
    EN = 0;
    t_edge = $realtime;
    start_rises = clk_rises;
    wait_periods(4);
    check(MUTE === 1'b1 && mute_rise > t_edge, "disable: muted first");
    check(BEN === 1'b1, "disable: bridge still on while muted");
    wait_periods(20);
    check(ben_fall > t_edge, "disable: BEN fell");
    check(rises_at_ben_fall - rises_at_mute_rise == 8,
          $sformatf("disable: BEN fell %0d periods after MUTE, expected 8",
                    rises_at_ben_fall - rises_at_mute_rise));
    check(rst_rise - ben_fall < 1.0 && ben_fall - rst_rise < 1.0,
          "disable: RST rises with BEN on one edge");
    check(on_fall >= ben_fall && on_fall - ben_fall < 2.0 * period_ns,
          "disable: ON held until the bridge is off");
    check(clkbad_rise >= on_fall, "disable: watchdog raised once the carrier stopped");
    check_safe("disabled");
    #(100e3);
    check(ILOAD < 1e-6 && ILOAD > -1e-6, "disabled: no receiver current");

    // EN glitch high while off
    EN = 1;
    #150;
    EN = 0;
    #(60e3);
    check(ON === 1'b0, "after an EN glitch while off: ON low");
    check_safe("after an EN glitch while off");

    // Enable dropped during the start wait
    EN = 1;
    wait_periods(8);
    EN = 0;
    wait_periods(30);
    check(ON === 1'b0, "enable dropped while starting: ON low");
    check_safe("enable dropped while starting");
    #(20e3);

    // EN back during the stop steps
    EN = 1;
    wait_periods(40);
    check_running("enabled again");
    EN = 0;
    wait_periods(5);
    EN = 1;
    wait_periods(50);
    check_running("EN back during the stop steps");

    // Clock loss and return
    CLKSTOP = 1;
    t_edge = $realtime;
    wait (CLKBAD === 1'b1);
    check($realtime - t_edge < 8.0 * period_ns, "clock loss: watchdog within 8 periods");
    #1;
    check_safe("clock loss");
    #(50e3);
    check(ILOAD * 200.0 < 5e-3 && ILOAD * 200.0 > -5e-3, "clock loss: receiver at rest");
    CLKSTOP = 0;
    wait_periods(40);
    check_running("clock back");

    // Invariants over the whole run
    check(samples > 0, "invariants sampled");
    check(open_loop == 0, $sformatf("bridge on with Cint shorted in %0d steps", open_loop));
    check(unmuted_off == 0, $sformatf("unmuted with the bridge off in %0d steps", unmuted_off));
    check(unknown == 0, $sformatf("unknown outputs in %0d steps", unknown));
    check(off_current == 0, $sformatf("receiver current with ON low in %0d steps", off_current));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // CLK rise at or before t, for the valley check
  realtime clk_rise_log [$];
  always @(posedge CLK) clk_rise_log.push_back($realtime);

  function automatic realtime last_clk_rise_at(input realtime t);
    realtime found = -1e12;
    foreach (clk_rise_log[i]) if (clk_rise_log[i] <= t) found = clk_rise_log[i];
    return found;
  endfunction

endmodule
