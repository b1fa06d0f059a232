`timescale 1ps / 1fs

module ledrix_model #(
    parameter real T_SAMPLE = 1.0e-12,
    parameter real LNA_G1 = 0.0,
    parameter real LNA_G3 = 0.0,
    parameter real LNA_G5 = 0.0,
    parameter real LNA_V_PEAK = 1.0e3,
    parameter real LNA_STATE_GAIN_1 = 1.0,
    parameter real LNA_STATE_GAIN_2 = 1.0,
    parameter real LNA_STATE_GAIN_3 = 1.0,
    parameter real LNA_STATE_GAIN_4 = 1.0,
    parameter real MIXER_ALPHA = 1.0,
    parameter real MIXER_C3 = 0.0,
    parameter real MIXER_C5 = 0.0,
    parameter real MIXER_I_PEAK = 1.0e3,
    parameter real IF_R0 = 0.0,
    parameter real IF_POLE_HZ = 1.0e9,
    parameter real NF_DB = 0.0,
    parameter real REJECTION_DB = 200.0,
    parameter integer SEED = 1
) (
    input  logic       clk,
    input  logic [3:0] g,
    input  logic       noise_enable,
    input  real        v_rf,
    input  real        v_lo,
    input  real        v_supply,
    output real        v_if
);

  real v_noise, v_lna, i_rf, i_if;

  ledrix_noise #(
      .NF_DB(NF_DB),
      .T_SAMPLE(T_SAMPLE),
      .SEED(SEED)
  ) noise (
      .clk(clk),
      .enable(noise_enable),
      .v_noise(v_noise)
  );

  always @* v_lna = v_rf + v_noise;

  ledrix_lna #(
      .G1(LNA_G1),
      .G3(LNA_G3),
      .G5(LNA_G5),
      .V_PEAK(LNA_V_PEAK),
      .STATE_GAIN_1(LNA_STATE_GAIN_1),
      .STATE_GAIN_2(LNA_STATE_GAIN_2),
      .STATE_GAIN_3(LNA_STATE_GAIN_3),
      .STATE_GAIN_4(LNA_STATE_GAIN_4)
  ) lna (
      .g    (g),
      .v_in (v_lna),
      .i_out(i_rf)
  );

  ledrix_mixer #(
      .ALPHA(MIXER_ALPHA),
      .C3(MIXER_C3),
      .C5(MIXER_C5),
      .I_PEAK(MIXER_I_PEAK)
  ) mixer (
      .i_rf(i_rf),
      .v_lo(v_lo),
      .i_if(i_if)
  );

  ledrix_if_load #(
      .R0(IF_R0),
      .POLE_HZ(IF_POLE_HZ),
      .REJECTION_DB(REJECTION_DB),
      .T_SAMPLE(T_SAMPLE)
  ) if_load (
      .clk(clk),
      .i_if(i_if),
      .v_supply(v_supply),
      .v_if(v_if)
  );

endmodule
