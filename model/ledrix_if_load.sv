`timescale 1ps / 1fs

module ledrix_if_load #(
    parameter real R0 = 0.0,
    parameter real POLE_HZ = 1.0e9,
    parameter real REJECTION_DB = 200.0,
    parameter real T_SAMPLE = 1.0e-12
) (
    input  logic clk,
    input  real  i_if,
    input  real  v_supply,
    output real  v_if
);

  localparam real PI = 3.14159265358979;

  // one pole, step-invariant
  real decay;
  real v_pole = 0.0;

  initial decay = $exp(-2.0 * PI * POLE_HZ * T_SAMPLE);

  always @(posedge clk) v_pole <= decay * v_pole + (1.0 - decay) * R0 * i_if;

  always @* v_if = v_pole + v_supply * 10.0 ** (-REJECTION_DB / 20.0);

endmodule
