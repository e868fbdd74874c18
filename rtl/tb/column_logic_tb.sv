// Column logic self-check
`timescale 1ns / 1ps

module column_logic_tb;

  localparam int Period = 10;
  localparam int N = 16;
  localparam longint Range = 65536;
  localparam longint MaxStep = 32768;
  localparam int Seed = 20240611;

  typedef logic [N-1:0][15:0] codes_t;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        clr_n = 1'b0;
  logic        shift = 1'b0;
  logic        load = 1'b0;
  logic [15:0] code_in = '0;
  logic        row_step = 1'b0;
  logic        row_in = 1'b0;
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

  always #(Period / 2) clk = ~clk;

  // Reference model: every pixel's registers after each rising edge
  longint model_chain[N];
  longint model_code [N];
  longint model_phase[N];
  logic   model_pulse[N];
  logic   model_row  [N];

  int failures = 0;
  int seed = Seed;
  longint pulses = 0;
  longint model_pulses = 0;
  longint seen[N];
  longint words[$];

  function automatic longint clamp(input longint value);
    return (value > MaxStep) ? MaxStep : value;
  endfunction

  // One rising edge with the inputs the design saw at it
  function automatic void model_edge();
    longint chain[N];
    logic   token[N];
    for (int k = 0; k < N; k++) begin
      chain[k] = model_chain[k];
      token[k] = model_row[k];
    end
    for (int k = 0; k < N; k++) begin
      if (rst_n) begin
        longint next = model_phase[k] + clamp(model_code[k]);
        model_pulse[k] = (next >= Range);
        model_phase[k] = next % Range;
      end
      if (clr_n) begin
        if (load) model_code[k] = chain[k];
        if (shift) model_chain[k] = (k == 0) ? longint'(code_in) : chain[k-1];
        if (row_step) model_row[k] = (k == 0) ? row_in : token[k-1];
      end
    end
  endfunction

  function automatic void model_reset();
    for (int k = 0; k < N; k++) begin
      model_phase[k] = 0;
      model_pulse[k] = 1'b0;
    end
  endfunction

  function automatic void model_clear();
    for (int k = 0; k < N; k++) begin
      model_chain[k] = 0;
      model_code[k]  = 0;
      model_row[k]   = 1'b0;
    end
  endfunction

  function automatic logic carry_next(input int k);
    return rst_n && (model_phase[k] + clamp(model_code[k]) >= Range);
  endfunction

  // Clock until pixel k's next edge carries, or falls between its carries
  task automatic align(input int k, input logic on_carry, input string label);
    int wrong = 0;
    int n = 0;
    while (n < 4 * Range && (on_carry ? !carry_next(k) : (carry_next(k) || model_phase[k] == 0))) begin
      tick(label, wrong);
      n++;
    end
    if (n == 4 * Range) begin
      failures++;
      $display("MISMATCH %s: pixel %0d never reached the edge sought", label, k);
    end
    $display("%-30s pixel %0d, %6d clocks: %0d mismatched clocks", label, k, n, wrong);
  endtask

  // Compare every pulse and row bit with the model
  function automatic int check(input string where);
    int wrong = 0;
    for (int k = 0; k < N; k++) begin
      if (pulse[k] !== model_pulse[k] || row[k] !== model_row[k]) begin
        wrong = 1;
        failures++;
        if (failures <= 20)
          $display("MISMATCH at %0t, %s, pixel %0d: pulse = %b, model %b; row = %b, model %b", $time,
                   where, k, pulse[k], model_pulse[k], row[k], model_row[k]);
      end
    end
    return wrong;
  endfunction

  // One clock: the model takes the rising edge, then every output is checked at the falling one
  task automatic tick(input string where, inout int wrong);
    @(negedge clk);
    model_edge();
    wrong += check(where);
    for (int k = 0; k < N; k++) begin
      if (pulse[k] === 1'b1) begin
        seen[k]++;
        pulses++;
      end
      if (model_pulse[k]) model_pulses++;
    end
  endtask

  // Hold the code registers for n clocks, shifting queued words if shift is high;
  // each pixel's carries must number floor((start phase + n * step) / 2^16)
  task automatic run(input int n, input string label);
    longint start[N];
    longint step[N];
    longint total = 0;
    longint expected = 0;
    int wrong = 0;
    if (load || !rst_n || !clr_n) $fatal(1, "run %s with load, rst_n or clr_n active", label);
    for (int k = 0; k < N; k++) begin
      start[k] = model_phase[k];
      step[k]  = clamp(model_code[k]);
      seen[k]  = 0;
    end
    repeat (n) begin
      if (shift && words.size() > 0) code_in = 16'(words.pop_front());
      tick(label, wrong);
    end
    for (int k = 0; k < N; k++) begin
      longint count = (start[k] + longint'(n) * step[k]) / Range;
      total += seen[k];
      expected += count;
      if (seen[k] != count) begin
        failures++;
        $display("MISMATCH %s, pixel %0d: %0d pulses, expected %0d", label, k, seen[k], count);
      end
    end
    $display("%-30s %6d clocks: %6d pulses (expected %0d), %0d mismatched clocks", label, n, total,
             expected, wrong);
  endtask

  // Queue a code a pixel: the first word shifted in ends in pixel 15
  task automatic queue_codes(input codes_t codes);
    for (int k = N - 1; k >= 0; k--) words.push_back(codes[k]);
  endtask

  // Shift sixteen words while the accumulators run on the codes held
  task automatic shift_codes(input codes_t codes, input string label);
    queue_codes(codes);
    shift = 1'b1;
    run(N, label);
    shift = 1'b0;
  endtask

  // One clock with load high; shift stays as set, taking the next queued word
  task automatic load_edge(input string label);
    int wrong = 0;
    load = 1'b1;
    if (shift && words.size() > 0) code_in = 16'(words.pop_front());
    tick(label, wrong);
    load = 1'b0;
    $display("%-30s      1 clock,  %0d mismatched clocks", label, wrong);
  endtask

  // The code registers must hold the codes meant for each pixel
  function automatic void expect_codes(input codes_t codes, input string label);
    int wrong = 0;
    for (int k = 0; k < N; k++)
      if (model_code[k] != codes[k]) wrong++;
    if (wrong > 0) begin
      failures++;
      $display("MISMATCH %s: %0d pixels hold a code not meant for them", label, wrong);
    end
  endfunction

  function automatic string carry_mask();
    string text = "";
    for (int k = N - 1; k >= 0; k--) text = {text, model_pulse[k] ? "1" : "0"};
    return text;
  endfunction

  // Pull rst_n low 2 ns after a rising edge, hold it for n falling edges, release it
  task automatic reset_after_edge(input int n, input string label);
    int wrong = 0;
    if (shift && words.size() > 0) code_in = 16'(words.pop_front());
    @(posedge clk);
    model_edge();
    #2;
    wrong += check({label, ", before reset"});
    for (int k = 0; k < N; k++) begin
      if (pulse[k] === 1'b1) pulses++;
      if (model_pulse[k]) model_pulses++;
    end
    $display("%-30s pulses at the reset %s (pixel 15 first)", label, carry_mask());
    rst_n = 1'b0;
    model_reset();
    #1;
    wrong += check({label, ", asynchronous reset"});
    @(negedge clk);
    wrong += check({label, ", in reset"});
    repeat (n) begin
      if (shift && words.size() > 0) code_in = 16'(words.pop_front());
      tick({label, ", in reset"}, wrong);
    end
    rst_n = 1'b1;
    $display("%-30s held for %0d clocks: %0d mismatched checks", label, n, wrong);
  endtask

  // Pull clr_n low 2 ns after a rising edge, hold it for n falling edges with every control high
  task automatic clear_after_edge(input int n, input string label);
    int wrong = 0;
    @(posedge clk);
    model_edge();
    #2;
    wrong += check({label, ", before clear"});
    for (int k = 0; k < N; k++) begin
      if (pulse[k] === 1'b1) pulses++;
      if (model_pulse[k]) model_pulses++;
    end
    $display("%-30s pulses at the clear %s (pixel 15 first)", label, carry_mask());
    clr_n = 1'b0;
    model_clear();
    #1;
    wrong += check({label, ", asynchronous clear"});
    @(negedge clk);
    wrong += check({label, ", in clear"});
    shift = 1'b1;
    load = 1'b1;
    row_step = 1'b1;
    row_in = 1'b1;
    repeat (n) begin
      code_in = 16'($random(seed));
      tick({label, ", in clear"}, wrong);
    end
    shift = 1'b0;
    load = 1'b0;
    row_step = 1'b0;
    row_in = 1'b0;
    clr_n = 1'b1;
    $display("%-30s held for %0d clocks: %0d mismatched checks", label, n, wrong);
  endtask

  // Exactly one row high, the expected one
  function automatic int check_row(input int k, input string label);
    if ($countones(row) != 1 || row[k] !== 1'b1) begin
      failures++;
      if (failures <= 20) $display("ROW at %0t, %s: row = %b, pixel %0d expected", $time, label, row, k);
      return 1;
    end
    return 0;
  endfunction

  // Shift one token in and step it through all sixteen pixels, holding it two clocks at each
  task automatic walk_token(input string label);
    int wrong = 0;
    int row_wrong = 0;
    row_in = 1'b1;
    row_step = 1'b1;
    tick(label, wrong);
    row_in = 1'b0;
    for (int k = 0; k < N; k++) begin
      row_step = 1'b0;
      row_wrong += check_row(k, label);
      repeat (2) begin
        tick(label, wrong);
        row_wrong += check_row(k, label);
      end
      row_step = 1'b1;
      tick(label, wrong);
    end
    row_step = 1'b0;
    if (row !== '0) begin
      failures++;
      row_wrong++;
      $display("ROW %s: row = %b after the token left pixel 15", label, row);
    end
    $display("%-30s %0d steps: %0d wrong selects, %0d mismatched clocks", label, N + 1, row_wrong,
             wrong);
  endtask

  // Step the token from pixel 0 to pixel k
  task automatic place_token(input int k, input string label);
    int wrong = 0;
    row_in = 1'b1;
    row_step = 1'b1;
    tick(label, wrong);
    row_in = 1'b0;
    repeat (k) tick(label, wrong);
    row_step = 1'b0;
    wrong += check_row(k, label);
    $display("%-30s pixel %0d: %0d mismatched checks", label, k, wrong);
  endtask

  function automatic codes_t random_codes();
    codes_t codes;
    for (int k = 0; k < N; k++) codes[k] = 16'($random(seed));
    return codes;
  endfunction

  function automatic string code_list(input codes_t codes);
    string text = "";
    for (int k = 0; k < N; k++) text = {text, $sformatf(" %0d", codes[k])};
    return text;
  endfunction

  codes_t set_a;
  codes_t set_b;
  codes_t set_c;
  codes_t set_d;
  codes_t set_e;
  codes_t codes;
  int wrong;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    for (int k = 0; k < N; k++) begin
      model_chain[k] = 0;
      model_code[k]  = 0;
      model_phase[k] = 0;
      model_pulse[k] = 1'b0;
      model_row[k]   = 1'b0;
    end

    // Power-up: clear and reset together
    begin
      wrong = 0;
      repeat (3) begin
        @(negedge clk);
        wrong += check("power-up");
      end
      clr_n = 1'b1;
      rst_n = 1'b1;
      $display("%-30s 3 clocks: %0d mismatched checks", "power-up clear and reset", wrong);
    end
    run(20, "cleared codes");
    load_edge("load the cleared chain");
    run(30, "cleared chain loaded");

    // Different codes in the sixteen pixels, then their long run
    set_a = random_codes();
    set_a[0] = 0;
    set_a[1] = 1;
    set_a[2] = 6554;
    set_a[3] = 12452;
    set_a[4] = 13075;
    set_a[5] = 32767;
    set_a[6] = 32768;
    set_a[7] = 40000;
    set_a[8] = 65535;
    $display("set A:%s", code_list(set_a));
    shift_codes(set_a, "shift set A");
    load_edge("load set A");
    expect_codes(set_a, "load set A");
    run(200, "set A");
    run(Range + 200, "set A, long");

    // Shift while running, then load: the codes move two pixels down
    for (int k = 0; k < N; k++) set_b[k] = set_a[(k + 2) % N];
    $display("set B:%s", code_list(set_b));
    run(17, "set A, before shift");
    shift_codes(set_b, "shift set B under set A");
    run(5, "set A, shifted");
    load_edge("load set B");
    expect_codes(set_b, "load set B");
    run(300, "set B");

    // Load on the edge of the next frame's first shift
    set_c = random_codes();
    set_c[3] = 1;
    set_c[11] = 65535;
    set_d = random_codes();
    set_d[0] = 32768;
    set_d[15] = 0;
    $display("set C:%s", code_list(set_c));
    $display("set D:%s", code_list(set_d));
    shift_codes(set_c, "shift set C");
    queue_codes(set_d);
    shift = 1'b1;
    load_edge("load set C, shift set D");
    expect_codes(set_c, "load set C with a shift");
    run(N - 1, "shift set D under set C");
    shift = 1'b0;
    run(150, "set C");
    load_edge("load set D");
    expect_codes(set_d, "load set D");
    run(150, "set D");

    // Token through all pixels, then left at pixel 9
    walk_token("row token walk");
    place_token(9, "row token placed");

    // Reset on a carry, shifting set E meanwhile: the codes survive
    for (int k = 0; k < N; k++) set_e[k] = set_a[N - 1 - k];
    $display("set E:%s", code_list(set_e));
    run(23, "set D, before reset");
    align(0, 1'b1, "align to a carry");
    queue_codes(set_e);
    shift = 1'b1;
    reset_after_edge(3, "reset on a carry");
    run(N - 4, "set D after reset, shift E");
    shift = 1'b0;
    run(200, "set D after reset");
    load_edge("load set E");
    expect_codes(set_e, "load set E");
    run(200, "set E");

    // Reset between carries
    run(37, "set E, before reset");
    align(13, 1'b0, "align between carries");
    reset_after_edge(2, "reset between carries");
    run(300, "set E after reset");

    // Clear in mid-run: codes, chain and token gone, the accumulators stopped
    align(12, 1'b1, "align to a carry");
    clear_after_edge(3, "clear on a carry");
    run(50, "after clear");
    load_edge("load the cleared chain");
    run(50, "cleared chain loaded");
    walk_token("row token after clear");

    // Seeded random codes, loads in mid-run, some sharing an edge with a shift
    for (int i = 0; i < 12; i++) begin
      codes = random_codes();
      if (i % 3 == 2) begin
        queue_codes(codes);
        shift = 1'b1;
        load_edge($sformatf("random %0d, load with a shift", i));
        run(N - 1, $sformatf("random %0d, shift", i));
        shift = 1'b0;
        load_edge($sformatf("random %0d, load", i));
      end else begin
        shift_codes(codes, $sformatf("random %0d, shift", i));
        load_edge($sformatf("random %0d, load", i));
      end
      expect_codes(codes, $sformatf("random %0d", i));
      run(1 + $unsigned($random(seed)) % 400, $sformatf("random %0d, run", i));
    end
    $display("random: 12 code sets with seed %0d", Seed);

    $display("pulses: %0d counted, %0d in the model", pulses, model_pulses);
    if (pulses != model_pulses) failures++;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
