`timescale 1ps / 1fs

module ledrix_model_tb #(
    parameter real LO_HZ = 9.9e9,
    parameter integer SAMPLES_PER_LO = 20,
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
);

  localparam real PI = 3.14159265358979;
  localparam real R_SOURCE = 100.0;
  localparam real T_SAMPLE = 1.0 / (SAMPLES_PER_LO * LO_HZ);

  logic clk = 1'b0;
  logic [3:0] g = 4'b0000;
  logic noise_enable = 1'b0;
  real v_rf = 0.0, v_lo = 0.0, v_supply = 0.0, v_if;

  ledrix_model #(
      .T_SAMPLE(T_SAMPLE),
      .LNA_G1(LNA_G1),
      .LNA_G3(LNA_G3),
      .LNA_G5(LNA_G5),
      .LNA_V_PEAK(LNA_V_PEAK),
      .LNA_STATE_GAIN_1(LNA_STATE_GAIN_1),
      .LNA_STATE_GAIN_2(LNA_STATE_GAIN_2),
      .LNA_STATE_GAIN_3(LNA_STATE_GAIN_3),
      .LNA_STATE_GAIN_4(LNA_STATE_GAIN_4),
      .MIXER_ALPHA(MIXER_ALPHA),
      .MIXER_C3(MIXER_C3),
      .MIXER_C5(MIXER_C5),
      .MIXER_I_PEAK(MIXER_I_PEAK),
      .IF_R0(IF_R0),
      .IF_POLE_HZ(IF_POLE_HZ),
      .NF_DB(NF_DB),
      .REJECTION_DB(REJECTION_DB),
      .SEED(SEED)
  ) dut (
      .clk(clk),
      .g(g),
      .noise_enable(noise_enable),
      .v_rf(v_rf),
      .v_lo(v_lo),
      .v_supply(v_supply),
      .v_if(v_if)
  );

  // stimulus from plusargs
  real tone1_dbm, tone1_hz, tone2_dbm, tone2_hz, ripple_v, ripple_hz, settle_s, record_s;
  real amplitude1, amplitude2, time_s, average;
  integer noise, gain_state, settle_samples, record_samples, n, file;
  string out;

  // pin amplitude of a matched input from the available power
  function automatic real pin_amplitude(input real dbm);
    return $sqrt(2.0 * R_SOURCE * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  initial begin
    if (!$value$plusargs("tone1_dbm=%f", tone1_dbm)) tone1_dbm = -30.0;
    if (!$value$plusargs("tone1_hz=%f", tone1_hz)) tone1_hz = 10.0e9;
    if (!$value$plusargs("tone2_dbm=%f", tone2_dbm)) tone2_dbm = -400.0;
    if (!$value$plusargs("tone2_hz=%f", tone2_hz)) tone2_hz = 10.01e9;
    if (!$value$plusargs("ripple_v=%f", ripple_v)) ripple_v = 0.0;
    if (!$value$plusargs("ripple_hz=%f", ripple_hz)) ripple_hz = 1.0e6;
    if (!$value$plusargs("settle_s=%f", settle_s)) settle_s = 5.0e-9;
    if (!$value$plusargs("record_s=%f", record_s)) record_s = 100.0e-9;
    if (!$value$plusargs("noise=%d", noise)) noise = 0;
    if (!$value$plusargs("gain_state=%d", gain_state)) gain_state = 0;
    if (!$value$plusargs("out=%s", out)) begin
      $display("ledrix_model_tb: +out=FILE is required");
      $fatal(1);
    end

    if (gain_state < 0 || gain_state > 4) begin
      $display("ledrix_model_tb: gain_state %0d is not 0 to 4", gain_state);
      $fatal(1);
    end
    g = 4'((1 << gain_state) - 1);

    amplitude1 = pin_amplitude(tone1_dbm);
    amplitude2 = pin_amplitude(tone2_dbm);
    noise_enable = (noise != 0);
    settle_samples = $rtoi(settle_s / T_SAMPLE / SAMPLES_PER_LO + 0.5) * SAMPLES_PER_LO;
    record_samples = $rtoi(record_s / T_SAMPLE / SAMPLES_PER_LO + 0.5) * SAMPLES_PER_LO;

    if (record_samples < 16 * SAMPLES_PER_LO || settle_samples < 0) begin
      $display("ledrix_model_tb: record of %g s after %g s is too short to read", record_s, settle_s);
      $fatal(1);
    end

    file = $fopen(out, "w");
    if (file == 0) begin
      $display("ledrix_model_tb: cannot write %s", out);
      $fatal(1);
    end
    $fdisplay(file, "time vif");

    // the record holds the if averaged over each lo period
    average = 0.0;
    for (n = 0; n < settle_samples + record_samples; n = n + 1) begin
      time_s = n * T_SAMPLE;
      v_rf = amplitude1 * $sin(2.0 * PI * tone1_hz * time_s) + amplitude2 * $sin(2.0 * PI * tone2_hz * time_s);
      v_lo = $cos(2.0 * PI * (n + 0.5) / SAMPLES_PER_LO);
      v_supply = ripple_v * $sin(2.0 * PI * ripple_hz * time_s);
      #(T_SAMPLE * 0.5e12) clk = 1'b1;
      #(T_SAMPLE * 0.5e12) clk = 1'b0;
      if (n >= settle_samples) begin
        average = average + v_if / SAMPLES_PER_LO;
        if ((n + 1) % SAMPLES_PER_LO == 0) begin
          $fdisplay(file, "%.15e %.12e", (n + 1 - settle_samples) * T_SAMPLE, average);
          average = 0.0;
        end
      end
    end
    $fclose(file);
    $finish;
  end

endmodule
