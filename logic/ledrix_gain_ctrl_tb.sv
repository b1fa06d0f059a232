`timescale 1ps / 1fs

`ifndef LEDRIX_PARAMS
`define LEDRIX_PARAMS "ledrix_params_tt.svh"
`endif

module ledrix_gain_ctrl_tb;

  `include `LEDRIX_PARAMS

  localparam real PI = 3.14159265358979;
  localparam real R_SOURCE = 100.0;
  localparam real IF_HZ = 100.0e6;
  localparam real CLOCK_HZ = 100.0e6;
  localparam real TONE_DBM = -30.0;
  localparam real TOLERANCE_DB = 0.5;
  localparam integer SETTLE_CYCLES = 1;
  localparam integer MEASURE_PERIODS = 2;

  localparam real SAMPLE_S = 1.0 / (SAMPLES_PER_LO * LO_HZ);
  localparam real RF_HZ = LO_HZ + IF_HZ;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [2:0] gain_word = 3'd0;
  logic gain_load = 1'b0;
  logic gain_error;
  logic [3:0] g;

  logic model_clk = 1'b0;
  real v_rf = 0.0, v_lo = 0.0, v_if;

  ledrix_gain_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .gain_word(gain_word),
      .gain_load(gain_load),
      .gain_error(gain_error),
      .g(g)
  );

  ledrix_model #(
      .T_SAMPLE(SAMPLE_S),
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
  ) model (
      .clk(model_clk),
      .g(g),
      .noise_enable(1'b0),
      .v_rf(v_rf),
      .v_lo(v_lo),
      .v_supply(0.0),
      .v_if(v_if)
  );

  integer failures = 0, checks = 0;
  integer clock_half_samples, lo_per_if;
  real expected_db[0:4];
  real pin_amplitude;

  // single-bin dft of the lo-period averages, over whole if periods
  real average = 0.0, dft_re = 0.0, dft_im = 0.0, phase;
  integer dft_left = 0, dft_count = 0, lo_count = 0;
  event dft_done;

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic logic [3:0] code_of(input integer state);
    return 4'((1 << state) - 1);
  endfunction

  task automatic fail(input string text);
    failures = failures + 1;
    $display("FAIL at %.3f ns: %s", $realtime / 1000.0, text);
  endtask

  task automatic expect_outputs(input logic [3:0] g_expected, input logic error_expected, input string what);
    checks = checks + 1;
    if (g !== g_expected || gain_error !== error_expected)
      fail($sformatf("%s: g %b gain_error %b, expected %b and %b", what, g, gain_error, g_expected,
                     error_expected));
  endtask

  task automatic expect_gain(input integer state, input string what);
    real gain_db;
    repeat (SETTLE_CYCLES) @(posedge clk);
    dft_re = 0.0;
    dft_im = 0.0;
    dft_count = 0;
    dft_left = MEASURE_PERIODS * lo_per_if;
    @(dft_done);
    gain_db = 20.0 * $log10(2.0 * $sqrt(dft_re ** 2 + dft_im ** 2) / dft_count / pin_amplitude);
    checks = checks + 1;
    $display("gain %s: %.3f dB in state %0d, expected %.3f dB", what, gain_db, state, expected_db[state]);
    if (!(gain_db >= expected_db[state] - TOLERANCE_DB && gain_db <= expected_db[state] + TOLERANCE_DB))
      fail($sformatf("%s: gain %.3f dB, expected %.3f dB in state %0d", what, gain_db, expected_db[state], state));
  endtask

  // inputs change on the falling edge, and a load pulse spans one rising edge
  task automatic load(input logic [2:0] word, input logic [3:0] g_expected, input logic error_expected,
                      input string what);
    @(negedge clk);
    gain_word = word;
    gain_load = 1'b1;
    @(posedge clk);
    #1;
    expect_outputs(g_expected, error_expected, $sformatf("%s, word %0d after its edge", what, word));
    @(negedge clk);
    gain_load = 1'b0;
  endtask

  // samples of the model, with the logic clock at a whole number of samples
  initial begin
    integer n;
    wait (clock_half_samples > 0);
    for (n = 0; ; n = n + 1) begin
      v_rf = pin_amplitude * $sin(2.0 * PI * RF_HZ * n * SAMPLE_S);
      v_lo = $cos(2.0 * PI * (n + 0.5) / SAMPLES_PER_LO);
      #(SAMPLE_S * 0.5e12) model_clk = 1'b1;
      #(SAMPLE_S * 0.5e12) model_clk = 1'b0;
      average = average + v_if / SAMPLES_PER_LO;
      if ((n + 1) % SAMPLES_PER_LO == 0) begin
        if (dft_left > 0) begin
          phase = 2.0 * PI * IF_HZ * lo_count * SAMPLES_PER_LO * SAMPLE_S;
          dft_re = dft_re + average * $cos(phase);
          dft_im = dft_im - average * $sin(phase);
          dft_count = dft_count + 1;
          dft_left = dft_left - 1;
          if (dft_left == 0) ->dft_done;
        end
        lo_count = lo_count + 1;
        average = 0.0;
      end
      if ((n + 1) % clock_half_samples == 0) clk = !clk;
    end
  end

  initial begin
    integer word, latency;
    logic [2:0] words[0:9];
    logic [3:0] codes[0:9];
    logic errors[0:9];

    // the logic clock and the if must both span whole lo periods
    clock_half_samples = $rtoi(SAMPLES_PER_LO * LO_HZ / CLOCK_HZ / 2.0 + 0.5);
    lo_per_if = $rtoi(LO_HZ / IF_HZ + 0.5);
    if (magnitude(clock_half_samples * 2.0 * CLOCK_HZ * SAMPLE_S - 1.0) > 1.0e-9 ||
        magnitude(lo_per_if * IF_HZ / LO_HZ - 1.0) > 1.0e-9) begin
      $display("ledrix_gain_ctrl_tb: LO_HZ %g with %0d samples a period gives no whole logic clock or if period",
               LO_HZ, SAMPLES_PER_LO);
      $fatal(1);
    end
    pin_amplitude = $sqrt(2.0 * R_SOURCE * 1.0e-3 * 10.0 ** (TONE_DBM / 10.0));
    expected_db[0] = GAIN_DB_0;
    expected_db[1] = GAIN_DB_1;
    expected_db[2] = GAIN_DB_2;
    expected_db[3] = GAIN_DB_3;
    expected_db[4] = GAIN_DB_4;

    // reset with a valid load held, which must be ignored
    gain_word = 3'd4;
    gain_load = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    expect_outputs(4'b0000, 1'b0, "in reset with a load held");
    @(negedge clk);
    gain_load = 1'b0;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    expect_outputs(4'b0000, 1'b0, "after reset");
    expect_gain(0, "after reset");

    // load to g latency in clock edges
    @(negedge clk);
    gain_word = 3'd3;
    gain_load = 1'b1;
    latency = 0;
    while (g !== code_of(3) && latency < 4) begin
      @(posedge clk);
      #1;
      latency = latency + 1;
    end
    @(negedge clk);
    gain_load = 1'b0;
    checks = checks + 1;
    $display("load to g latency: %0d clock edges", latency);
    if (latency != 1) fail($sformatf("word 3 reached g after %0d clock edges, expected 1", latency));
    expect_outputs(code_of(3), 1'b0, "word 3 held after its load");
    expect_gain(3, "word 3");

    // every valid word, each from another state
    load(3'd1, code_of(1), 1'b0, "valid load");
    expect_gain(1, "word 1");
    load(3'd4, code_of(4), 1'b0, "valid load");
    expect_gain(4, "word 4");
    load(3'd2, code_of(2), 1'b0, "valid load");
    expect_gain(2, "word 2");
    load(3'd0, code_of(0), 1'b0, "valid load");
    expect_gain(0, "word 0");

    // no change without gain_load
    load(3'd3, code_of(3), 1'b0, "valid load");
    for (word = 0; word < 8; word = word + 1) begin
      @(negedge clk);
      gain_word = word[2:0];
      @(posedge clk);
      #1;
      expect_outputs(code_of(3), 1'b0, $sformatf("word %0d without gain_load", word));
    end
    expect_gain(3, "word 3 kept without gain_load");

    // invalid words keep the state and set gain_error until the next valid load
    load(3'd2, code_of(2), 1'b0, "valid load");
    load(3'd5, code_of(2), 1'b1, "invalid load");
    for (word = 0; word < 8; word = word + 1) begin
      @(negedge clk);
      gain_word = word[2:0];
      @(posedge clk);
      #1;
      expect_outputs(code_of(2), 1'b1, $sformatf("error held, word %0d without gain_load", word));
    end
    load(3'd6, code_of(2), 1'b1, "invalid load");
    load(3'd7, code_of(2), 1'b1, "invalid load");
    expect_gain(2, "state 2 kept after invalid words");
    load(3'd1, code_of(1), 1'b0, "valid load after invalid words");
    expect_gain(1, "word 1 after invalid words");
    load(3'd7, code_of(1), 1'b1, "invalid load");
    load(3'd4, code_of(4), 1'b0, "valid load after invalid word");
    load(3'd0, code_of(0), 1'b0, "valid load after invalid word");
    load(3'd5, code_of(0), 1'b1, "invalid load in full gain");
    load(3'd0, code_of(0), 1'b0, "valid load of the same state");

    // reset in operation: asserts between edges, ignores loads, releases on the clock
    load(3'd3, code_of(3), 1'b0, "valid load");
    load(3'd6, code_of(3), 1'b1, "invalid load");
    @(posedge clk);
    #3000;
    rst_n = 1'b0;
    #1;
    expect_outputs(4'b0000, 1'b0, "at once on reset in operation");
    @(negedge clk);
    gain_word = 3'd4;
    gain_load = 1'b1;
    repeat (3) begin
      @(posedge clk);
      #1;
      expect_outputs(4'b0000, 1'b0, "load during reset in operation");
    end
    @(negedge clk);
    gain_load = 1'b0;
    #2000;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    expect_outputs(4'b0000, 1'b0, "after reset in operation");
    expect_gain(0, "after reset in operation");
    load(3'd2, code_of(2), 1'b0, "first load after reset in operation");
    expect_gain(2, "word 2 after reset in operation");

    // loads on consecutive edges
    words = '{3'd1, 3'd2, 3'd3, 3'd4, 3'd6, 3'd0, 3'd7, 3'd2, 3'd5, 3'd4};
    codes = '{4'b0001, 4'b0011, 4'b0111, 4'b1111, 4'b1111, 4'b0000, 4'b0000, 4'b0011, 4'b0011, 4'b1111};
    errors = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0};
    @(negedge clk);
    gain_load = 1'b1;
    for (word = 0; word < 10; word = word + 1) begin
      gain_word = words[word];
      @(posedge clk);
      #1;
      expect_outputs(codes[word], errors[word], $sformatf("consecutive load %0d, word %0d", word, words[word]));
      @(negedge clk);
    end
    gain_load = 1'b0;
    expect_gain(4, "word 4 after consecutive loads");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
