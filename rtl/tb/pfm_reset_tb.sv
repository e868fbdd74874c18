// PFM accumulator reset from unknown state
`timescale 1ns / 1ps

module pfm_reset_tb;

  localparam int Period = 10;
  localparam int Seed = 20240611;

  // No initial values: the accumulator, rst_n and code start unknown
  logic        clk;
  logic        rst_n;
  logic [15:0] code;
  logic        pulse;

  pfm_accumulator dut (
      .clk  (clk),
      .rst_n(rst_n),
      .code (code),
      .pulse(pulse)
  );

  // The clock starts at its first half period
  initial begin
    #(Period / 2) clk = 1'b0;
    forever #(Period / 2) clk = ~clk;
  end

  int failures = 0;
  int seed = Seed;

  // Any x or z on the output fails
  task automatic run(input logic [15:0] value, input int n, input string label);
    int unknown = 0;
    int seen = 0;
    code = value;
    repeat (n) begin
      @(negedge clk);
      if ($isunknown(pulse)) begin
        unknown++;
        failures++;
        if (failures <= 20) $display("UNKNOWN at %0t, %s: pulse = %b", $time, label, pulse);
      end
      if (pulse === 1'b1) seen++;
    end
    if (label != "") $display("%-10s code %5d, %4d clocks: %4d pulses, %0d unknown", label, value, n, seen, unknown);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    // Two clocks with rst_n and code unknown
    repeat (2) @(negedge clk);
    $display("before reset: pulse = %b", pulse);

    // rst_n low for three clocks, code still unknown: the output must read 0
    rst_n = 1'b0;
    #1;
    for (int i = 0; i <= 3; i++) begin
      if (i > 0) @(negedge clk);
      if (pulse !== 1'b0) begin
        failures++;
        $display("RESET at %0t: pulse = %b while rst_n is low", $time, pulse);
      end
    end
    rst_n = 1'b1;
    $display("reset: rst_n low for 3 clocks");

    // Known codes, then random ones with a fixed seed
    run(16'd0, 20, "after");
    run(16'd1, 20, "after");
    run(16'd6554, 40, "after");
    run(16'd12452, 40, "after");
    run(16'd32767, 40, "after");
    run(16'd32768, 40, "after");
    run(16'd40000, 40, "after");
    run(16'd65535, 40, "after");
    repeat (200) run(16'($random(seed)), 1 + $unsigned($random(seed)) % 8, "");
    $display("random: 200 codes with seed %0d", Seed);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
