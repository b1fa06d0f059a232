`timescale 1ns / 1ps

module ledrix_gain_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] gain_word,
    input  logic       gain_load,
    output logic       gain_error,
    output logic [3:0] g
);

  // reset synchroniser: asserts at once, releases on the second edge
  logic [1:0] reset_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  wire reset_n = reset_sync[1];

  // thermometer code of a word, and whether the word is a state
  logic [3:0] code;
  logic       valid;

  always_comb begin
    valid = 1'b1;
    case (gain_word)
      3'd0: code = 4'b0000;
      3'd1: code = 4'b0001;
      3'd2: code = 4'b0011;
      3'd3: code = 4'b0111;
      3'd4: code = 4'b1111;
      default: begin
        code  = 4'b0000;
        valid = 1'b0;
      end
    endcase
  end

  // g straight from flip-flops, so no decoder glitch reaches the switches
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      g <= 4'b0000;
      gain_error <= 1'b0;
    end else if (gain_load) begin
      if (valid) g <= code;
      gain_error <= !valid;
    end
  end

endmodule
