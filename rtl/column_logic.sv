// Column logic of 16 pixels
`timescale 1ns / 1ps

module column_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clr_n,
    input  logic        shift,
    input  logic        load,
    input  logic [15:0] code_in,
    input  logic        row_step,
    input  logic        row_in,
    output logic [15:0] pulse,
    output logic [15:0] row
);

  localparam int N = 16;

  // Word and token chains, pixel 0 at the periphery
  // After 16 shifts the first word shifted in sits in pixel 15 and the last in pixel 0.
  // word[N], pixel 15's code_out, ends the chain unread.
  logic [N:0][15:0] word;
  logic [N-1:0]     token;

  assign word[0] = code_in;
  assign token   = {row[N-2:0], row_in};

  for (genvar k = 0; k < N; k++) begin : g_pixel
    pixel_logic u_pixel (
        .clk     (clk),
        .rst_n   (rst_n),
        .clr_n   (clr_n),
        .shift   (shift),
        .load    (load),
        .code_in (word[k]),
        .row_step(row_step),
        .row_in  (token[k]),
        .pulse   (pulse[k]),
        .row     (row[k]),
        .code_out(word[k+1])
    );
  end

endmodule
