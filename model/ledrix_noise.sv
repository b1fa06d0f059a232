`timescale 1ps / 1fs

module ledrix_noise #(
    parameter real NF_DB = 0.0,
    parameter real R_SOURCE = 100.0,
    parameter real CENTER_HZ = 10.0e9,
    parameter real Q = 1.0,
    parameter real T_SAMPLE = 1.0e-12,
    parameter integer SEED = 1
) (
    input  logic clk,
    input  logic enable,
    output real  v_noise
);

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0 = 290.0;

  // density at the pins of a matched input: F k T0 R, source and front end together
  real density, sigma;
  real b0, a1, a2, w0, alpha;
  real w, x1 = 0.0, x2 = 0.0, y1 = 0.0, y2 = 0.0, y;
  integer seed;

  initial begin
    seed = SEED;
    density = 10.0 ** (NF_DB / 10.0) * BOLTZMANN * T0 * R_SOURCE;
    sigma = $sqrt(density / (2.0 * T_SAMPLE));

    // band-pass of unit gain at the centre, bilinear
    w0 = 2.0 * PI * CENTER_HZ * T_SAMPLE;
    alpha = $sin(w0) / (2.0 * Q);
    b0 = alpha / (1.0 + alpha);
    a1 = -2.0 * $cos(w0) / (1.0 + alpha);
    a2 = (1.0 - alpha) / (1.0 + alpha);
  end

  always @(posedge clk) begin
    w = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    y = b0 * (w - x2) - a1 * y1 - a2 * y2;
    x2 <= x1;
    x1 <= w;
    y2 <= y1;
    y1 <= y;
    v_noise <= enable ? y : 0.0;
  end

endmodule
