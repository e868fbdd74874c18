// Column logic reset from unknown state
`timescale 1ns / 1ps

module column_reset_tb;

  localparam int Period = 10;
  localparam int N = 16;
  localparam int Seed = 20240611;

  // No initial values: the registers and every input start unknown
  logic        clk;
  logic        rst_n;
  logic        clr_n;
  logic        shift;
  logic        load;
  logic [15:0] code_in;
  logic        row_step;
  logic        row_in;
  logic [15:0] pulse;
  logic [15:0] row;

  column_logic dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .clr_n   (clr_n),
      .shift   (shift),
      .load    (load),
      .code_in (code_in),
      .row_step(row_step),
      .row_in  (row_in),
      .pulse   (pulse),
      .row     (row)
  );

  // The clock starts at its first half period
  initial begin
    #(Period / 2) clk = 1'b0;
    forever #(Period / 2) clk = ~clk;
  end

  int failures = 0;
  int seed = Seed;
  int unknown = 0;
  int seen = 0;
  int clocks = 0;

  // Any x or z on a pulse or row bit fails
  task automatic tick(input string label);
    @(negedge clk);
    if ($isunknown(pulse) || $isunknown(row)) begin
      unknown++;
      failures++;
      if (failures <= 20) $display("UNKNOWN at %0t, %s: pulse = %b, row = %b", $time, label, pulse, row);
    end
    for (int k = 0; k < N; k++) if (pulse[k] === 1'b1) seen++;
    clocks++;
  endtask

  // One line a phase, its counts then restart
  task automatic report(input string label);
    $display("%-24s %5d clocks: %5d pulses, %0d unknown", label, clocks, seen, unknown);
    seen = 0;
    unknown = 0;
    clocks = 0;
  endtask

  // Shift sixteen codes in and load them, the first word ending in pixel 15
  task automatic load_codes(input logic [N-1:0][15:0] codes, input string label);
    shift = 1'b1;
    for (int k = N - 1; k >= 0; k--) begin
      code_in = codes[k];
      tick(label);
    end
    shift = 1'b0;
    load = 1'b1;
    tick(label);
    load = 1'b0;
  endtask

  task automatic run(input int n, input string label);
    repeat (n) tick(label);
  endtask

  logic [N-1:0][15:0] codes;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    // Two clocks with every input unknown
    repeat (2) @(negedge clk);
    $display("before reset: pulse = %b, row = %b", pulse, row);

    // clr_n and rst_n low for three clocks, every other input still unknown: the outputs read 0
    clr_n = 1'b0;
    rst_n = 1'b0;
    #1;
    for (int i = 0; i <= 3; i++) begin
      if (i > 0) @(negedge clk);
      if (pulse !== '0 || row !== '0) begin
        failures++;
        $display("RESET at %0t: pulse = %b, row = %b while clr_n and rst_n are low", $time, pulse, row);
      end
    end
    shift = 1'b0;
    load = 1'b0;
    row_step = 1'b0;
    row_in = 1'b0;
    code_in = '0;
    clr_n = 1'b1;
    rst_n = 1'b1;
    $display("reset: clr_n and rst_n low for 3 clocks");

    // The cleared chain loaded, then known codes in every pixel
    load = 1'b1;
    tick("load the cleared chain");
    load = 1'b0;
    run(20, "cleared");
    report("cleared chain loaded");
    codes[0] = 16'd0;
    codes[1] = 16'd1;
    codes[2] = 16'd6554;
    codes[3] = 16'd12452;
    codes[4] = 16'd13075;
    codes[5] = 16'd32767;
    codes[6] = 16'd32768;
    codes[7] = 16'd40000;
    codes[8] = 16'd65535;
    for (int k = 9; k < N; k++) codes[k] = 16'($random(seed));
    load_codes(codes, "load known codes");
    report("load known codes");
    run(100, "known codes");
    report("known codes");

    // The row token through every pixel
    row_in = 1'b1;
    row_step = 1'b1;
    tick("row token");
    row_in = 1'b0;
    repeat (N) tick("row token");
    row_step = 1'b0;
    report("row token");

    // Random codes with a fixed seed
    for (int i = 0; i < 20; i++) begin
      for (int k = 0; k < N; k++) codes[k] = 16'($random(seed));
      load_codes(codes, "random codes");
      run(1 + $unsigned($random(seed)) % 40, "random codes");
    end
    report("random codes");
    $display("random: 20 code sets with seed %0d", Seed);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
