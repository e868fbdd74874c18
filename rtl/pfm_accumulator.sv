// PFM phase accumulator
`timescale 1ns / 1ps

module pfm_accumulator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] code,
    output logic        pulse
);

  localparam logic [15:0] MaxStep = 16'd32768;

  logic [15:0] phase;
  logic [15:0] step;
  logic [16:0] sum;

  // Clamp the step to half the phase range, so two carries never fall on adjacent clocks
  // and every pulse is separated by at least one low clock.
  assign step = (code > MaxStep) ? MaxStep : code;
  assign sum  = {1'b0, phase} + {1'b0, step};

  // Accumulate and register the carry as a one-clock pulse
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= '0;
      pulse <= 1'b0;
    end else begin
      phase <= sum[15:0];
      pulse <= sum[16];
    end
  end

endmodule
