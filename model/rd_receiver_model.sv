// =============================================================================
// rd_receiver_model.sv: receiver, 200 ohm in series with 2 mH
// =============================================================================
`timescale 1ns/1ps

module rd_receiver_model (
  input  logic step_integrate,
  input  real  outp_mean,
  input  real  outn_mean,
  output real  current          // OUTP to OUTN
);

  real resistance = 200.0;
  real inductance = 2e-3;
  real dt         = 10e-9;

  initial current = 0.0;

  // Exact for a voltage held at its step mean
  always @(step_integrate) begin : advance
    real v, decay;
    v = outp_mean - outn_mean;
    decay = $exp(-dt * resistance / inductance);
    current = v / resistance + (current - v / resistance) * decay;
  end

endmodule
