// Pixel logic slice
`timescale 1ns / 1ps

module pixel_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clr_n,
    input  logic        shift,
    input  logic        load,
    input  logic [15:0] code_in,
    input  logic        row_step,
    input  logic        row_in,
    output logic        pulse,
    output logic        row,
    output logic [15:0] code_out
);

  logic [15:0] chain;
  logic [15:0] code;

  // Code chain and code register
  // With shift and load on the same edge, the code register takes the word the shift register
  // held before that edge, while the shift register takes the upstream word: a load may share
  // its edge with the first shift of the next frame.
  always_ff @(posedge clk or negedge clr_n) begin
    if (!clr_n) begin
      chain <= '0;
      code  <= '0;
    end else begin
      if (shift) chain <= code_in;
      if (load) code <= chain;
    end
  end

  assign code_out = chain;

  // Row token
  always_ff @(posedge clk or negedge clr_n) begin
    if (!clr_n) row <= 1'b0;
    else if (row_step) row <= row_in;
  end

  // Accumulator, restarted by rst_n alone
  pfm_accumulator u_accumulator (
      .clk  (clk),
      .rst_n(rst_n),
      .code (code),
      .pulse(pulse)
  );

endmodule
