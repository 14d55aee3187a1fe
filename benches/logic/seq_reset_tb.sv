// =============================================================================
// seq_reset_tb.sv: rd_sequencer leaving reset from unknown registers
// =============================================================================
`timescale 1ns / 1ps

module seq_reset_tb;

  localparam real PERIOD = 2500.0;

  logic EN;
  logic TEST;
  logic CLK;
  logic CLKBAD;
  logic ON;
  logic BEN;
  logic RST;
  logic MUTE;
  logic SEN;

  rd_sequencer dut (.*);

  // ---------------------------------------------------------------------------
  // Carrier clock
  // ---------------------------------------------------------------------------
  initial begin
    CLK = 1'b0;
    forever #(PERIOD / 2) CLK = !CLK;
  end

  task automatic sample(input string phase);
    $display("sample %0t %s %b %b %b %b %b", $time, phase, ON, BEN, RST, MUTE, SEN);
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // The registers are never initialised, and CLKBAD rises ahead of the first
  // CLK edge, so it meets every register at X. CLK keeps running through the
  // pulse.
  initial begin
    int enable;
    int test;

    if (!$value$plusargs("EN=%d", enable)) $fatal(1, "missing +EN");
    if (!$value$plusargs("TEST=%d", test)) $fatal(1, "missing +TEST");
    EN     = enable[0];
    TEST   = test[0];
    CLKBAD = 1'b0;

    #(0.2 * PERIOD);
    sample("before");
    #(0.1 * PERIOD);
    CLKBAD = 1'b1;
    #1;
    sample("reset");
    #(2.4 * PERIOD);
    sample("reset");
    CLKBAD = 1'b0;

    repeat (40) begin
      @(posedge CLK);
      #(PERIOD - 20.0);
      sample("run");
    end

    $display("done");
    $finish;
  end

endmodule
