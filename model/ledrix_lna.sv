`timescale 1ps / 1fs

module ledrix_lna #(
    parameter real G1 = 0.0,
    parameter real G3 = 0.0,
    parameter real G5 = 0.0,
    parameter real V_PEAK = 1.0e3,
    parameter real STATE_GAIN_1 = 1.0,
    parameter real STATE_GAIN_2 = 1.0,
    parameter real STATE_GAIN_3 = 1.0,
    parameter real STATE_GAIN_4 = 1.0
) (
    input  logic [3:0] g,
    input  real        v_in,
    output real        i_out
);

  // stage 1 sets the compression in every state, so a state scales the full-gain law
  real v, scale;

  always @* begin
    case (g)
      4'b0001: scale = STATE_GAIN_1;
      4'b0011: scale = STATE_GAIN_2;
      4'b0111: scale = STATE_GAIN_3;
      4'b1111: scale = STATE_GAIN_4;
      default: scale = 1.0;
    endcase
    v = (v_in > V_PEAK) ? V_PEAK : (v_in < -V_PEAK) ? -V_PEAK : v_in;
    i_out = scale * (G1 * v + G3 * v ** 3 + G5 * v ** 5);
  end

endmodule
