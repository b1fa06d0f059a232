`timescale 1ps / 1fs

module ledrix_mixer #(
    parameter real ALPHA = 1.0,
    parameter real C3 = 0.0,
    parameter real C5 = 0.0,
    parameter real I_PEAK = 1.0e3
) (
    input  real i_rf,
    input  real v_lo,
    output real i_if
);

  // the core compresses the emitter current before the quad commutes it
  real i, i_core;

  always @* begin
    i = (i_rf > I_PEAK) ? I_PEAK : (i_rf < -I_PEAK) ? -I_PEAK : i_rf;
    i_core = i + C3 * i ** 3 + C5 * i ** 5;
    i_if = ALPHA * i_core * ((v_lo >= 0.0) ? 1.0 : -1.0);
  end

endmodule
