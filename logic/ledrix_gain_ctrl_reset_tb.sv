`timescale 1ns / 1ps

module ledrix_gain_ctrl_reset_tb;

  localparam integer CASES = 8;
  localparam integer SEED = 11;
  localparam integer RESET_CYCLES = 4;
  localparam integer WATCH_CYCLES = 12;

  logic clk = 1'b0;
  always #5 clk = !clk;

  logic [CASES-1:0] rst_n;
  logic [2:0] gain_word[CASES];
  logic [CASES-1:0] gain_load;
  logic [CASES-1:0] gain_error;
  logic [3:0] g[CASES];

  // even cases see unknown inputs until reset ends, odd cases random ones throughout
  genvar i;
  for (i = 0; i < CASES; i = i + 1) begin : cases
    ledrix_gain_ctrl dut (
        .clk(clk),
        .rst_n(rst_n[i]),
        .gain_word(gain_word[i]),
        .gain_load(gain_load[i]),
        .gain_error(gain_error[i]),
        .g(g[i])
    );
  end

  integer seed = SEED;
  integer unknown = 0, finished = 0;
  logic [4:0] seen[CASES];
  logic watching[CASES];
  logic released[CASES];

  task automatic drive(input integer index);
    if (index % 2 == 0 && !released[index]) begin
      gain_word[index] = 3'bxxx;
      gain_load[index] = 1'bx;
    end else if (index % 2 == 0) begin
      gain_word[index] = 3'bxxx;
      gain_load[index] = 1'b0;
    end else begin
      gain_word[index] = $random(seed);
      gain_load[index] = $random(seed);
    end
  endtask

  task automatic wander(input integer index, input real until_ns);
    real step;
    while ($realtime < until_ns - 0.001) begin
      step = 1.0 + ($random(seed) & 7);
      if ($realtime + step > until_ns) step = until_ns - $realtime;
      #(step);
      drive(index);
    end
  endtask

  // every output bit of a watched case, sampled after each edge of the clock
  always @(clk) begin
    integer index, bit_index;
    logic [4:0] outputs, unknown_bits;
    #1;
    for (index = 0; index < CASES; index = index + 1) begin
      outputs = {gain_error[index], g[index]};
      for (bit_index = 0; bit_index < 5; bit_index = bit_index + 1)
        unknown_bits[bit_index] = $isunknown(outputs[bit_index]);
      if (watching[index] && (unknown_bits & ~seen[index]) != 0) begin
        $display("unknown output in case %0d at %.1f ns: g %b gain_error %b", index, $realtime, g[index],
                 gain_error[index]);
        seen[index] = seen[index] | unknown_bits;
      end
    end
  end

  // inputs move at random instants, and reset asserts and releases off the clock edge
  for (i = 0; i < CASES; i = i + 1) begin : stimulus
    initial begin
      real assert_ns, release_ns;
      integer cycle;
      seen[i] = 5'b0;
      watching[i] = 1'b0;
      released[i] = 1'b0;
      rst_n[i] = 1'bx;
      drive(i);

      // cases 0 and 1 start in reset, the others run unreset first
      assert_ns = (i < 2) ? 0.2 : 13.0 + 7.3 * i;
      release_ns = assert_ns + 10.0 * RESET_CYCLES + 1.7 * i;
      wander(i, assert_ns);
      rst_n[i] = 1'b0;
      #0.5;
      watching[i] = 1'b1;
      wander(i, release_ns);
      rst_n[i] = 1'b1;
      released[i] = 1'b1;
      drive(i);
      for (cycle = 0; cycle < WATCH_CYCLES; cycle = cycle + 1) begin
        @(negedge clk);
        drive(i);
      end
      watching[i] = 1'b0;
      finished = finished + 1;
    end
  end

  initial begin
    integer index;
    wait (finished == CASES);
    for (index = 0; index < CASES; index = index + 1) unknown = unknown + $countones(seen[index]);
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
