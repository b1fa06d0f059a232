`timescale 1ps / 1fs

module ledrix_mixer #(
    parameter real ALPHA = 1.0
) (
    input  real i_rf,
    input  real v_lo,
    output real i_if
);

  always @* i_if = ALPHA * i_rf * ((v_lo >= 0.0) ? 1.0 : -1.0);

endmodule
