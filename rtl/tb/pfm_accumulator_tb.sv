// PFM accumulator self-check
`timescale 1ns / 1ps

module pfm_accumulator_tb;

  localparam int Period = 10;
  localparam longint Range = 65536;
  localparam longint MaxStep = 32768;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] code = '0;
  logic        pulse;

  pfm_accumulator dut (
      .clk  (clk),
      .rst_n(rst_n),
      .code (code),
      .pulse(pulse)
  );

  always #(Period / 2) clk = ~clk;

  // Reference model: phase and pulse after each rising edge
  longint model_phase = 0;
  logic   model_pulse = 1'b0;

  int failures = 0;
  longint pulses = 0;
  longint expected_pulses = 0;

  function automatic longint clamp(input longint value);
    return (value > MaxStep) ? MaxStep : value;
  endfunction

  function automatic void model_edge(input longint value);
    longint next = model_phase + clamp(value);
    model_pulse = (next >= Range);
    model_phase = next % Range;
  endfunction

  function automatic void model_reset();
    model_phase = 0;
    model_pulse = 1'b0;
  endfunction

  // Compare the output with the model
  function automatic int check(input string where);
    if (pulse !== model_pulse) begin
      failures++;
      if (failures <= 20)
        $display("MISMATCH at %0t, %s: pulse = %b, model %b", $time, where, pulse, model_pulse);
      return 1;
    end
    return 0;
  endfunction

  // Hold one code for n clocks, checking every clock; the carries must number
  // floor((start phase + n * step) / 2^16)
  task automatic run(input longint value, input int n, input string label);
    longint start = model_phase;
    longint expected = (start + longint'(n) * clamp(value)) / Range;
    longint seen = 0;
    int wrong = 0;
    code = value[15:0];
    repeat (n) begin
      @(negedge clk);
      model_edge(value);
      wrong += check(label);
      if (pulse === 1'b1) seen++;
    end
    pulses += seen;
    expected_pulses += expected;
    if (seen != expected) begin
      failures++;
      $display("MISMATCH %s: %0d pulses, expected %0d", label, seen, expected);
    end
    $display("%-22s code %5d, %6d clocks: %4d pulses (expected %0d), %0d mismatched clocks", label,
             value, n, seen, expected, wrong);
  endtask

  // Pull rst_n low 2 ns after a rising edge, hold it for n falling edges, release it
  task automatic reset_after_edge(input longint value, input int n, input string label);
    int wrong = 0;
    logic pulse_at_reset;
    longint expected = (model_phase + clamp(value)) / Range;
    @(posedge clk);
    model_edge(value);
    #2;
    wrong += check({label, ", before reset"});
    if (pulse === 1'b1) pulses++;
    expected_pulses += expected;
    pulse_at_reset = pulse;
    rst_n = 1'b0;
    model_reset();
    #1;
    wrong += check({label, ", asynchronous clear"});
    repeat (n) begin
      @(negedge clk);
      wrong += check({label, ", in reset"});
    end
    rst_n = 1'b1;
    $display("%-22s code %5d, pulse %b at the reset, held for %0d clocks: %0d mismatched checks", label,
             value, pulse_at_reset, n, wrong);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    repeat (3) begin
      @(negedge clk);
      void'(check("first reset"));
    end
    rst_n = 1'b1;

    // Each code alone, from phase 0 after the code 1 run
    run(0, 200, "alone");
    run(1, 3 * 65536, "alone");
    run(6554, 200, "alone");
    run(12452, 200, "alone");
    run(32767, 200, "alone");
    run(32768, 200, "alone");
    run(40000, 200, "alone, clamped");
    run(65535, 200, "alone, clamped");

    // Code changes in mid-run, at clocks that fall between carries
    run(6554, 37, "change");
    run(12452, 23, "change");
    run(65535, 11, "change");
    run(1, 5, "change");
    run(32767, 9, "change");
    run(0, 7, "change");
    run(40000, 13, "change");
    run(6554, 50, "change");

    // Reset in mid-run: on the edge of a carry, then between carries
    run(32768, 7, "before reset");
    if (model_phase + MaxStep < Range) run(32768, 1, "align to carry");
    reset_after_edge(32768, 3, "reset on a carry");
    run(32768, 50, "after reset");
    run(6554, 23, "before reset");
    reset_after_edge(6554, 2, "reset between carries");
    run(6554, 100, "after reset");
    run(12452, 100, "after reset");

    $display("pulses: %0d counted, %0d expected", pulses, expected_pulses);
    if (pulses != expected_pulses) failures++;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
