// ==============================================================================
// rd_sequencer_cosim.sv: the flow's rd_sequencer netlist behind one input and
// one output vector, for ngspice's d_cosim
// ==============================================================================
// d_cosim connects the instance's digital nodes to the vectors in this order:
// [EN TEST CLK CLKBAD] to IN[3:0] and [ON BEN RST MUTE SEN] to OUT[4:0], the
// first node on the highest bit. The sequencer bench compares the result with
// the RTL period by period, so a swapped bit shows as a mismatch.
`timescale 1ns / 1ps

module rd_sequencer_cosim (
  input  wire [3:0] IN,
  output wire [4:0] OUT
);

  rd_sequencer core (
    .EN    (IN[3]),
    .TEST  (IN[2]),
    .CLK   (IN[1]),
    .CLKBAD(IN[0]),
    .ON    (OUT[4]),
    .BEN   (OUT[3]),
    .RST   (OUT[2]),
    .MUTE  (OUT[1]),
    .SEN   (OUT[0])
  );

endmodule
