`timescale 1ps / 1fs

module ledrix_lna #(
    parameter real G1 = 0.0,
    parameter real G3 = 0.0,
    parameter real G5 = 0.0,
    parameter real V_PEAK = 1.0e3
) (
    input  real v_in,
    output real i_out
);

  // odd law of the drive sweep, held at its peak beyond v_peak
  real v;

  always @* begin
    v = (v_in > V_PEAK) ? V_PEAK : (v_in < -V_PEAK) ? -V_PEAK : v_in;
    i_out = G1 * v + G3 * v ** 3 + G5 * v ** 5;
  end

endmodule
