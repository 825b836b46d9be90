// Gate-level testbench of add8 against A + B + CI on the cell models.
`timescale 1ps/1ps
module add8_tb;
  localparam integer SEED = 1;        // default seed of the random vectors
  localparam integer RANDOM = 200;    // default count of random vectors
  localparam integer SETTLE_PS = 5000;  // default hold of each vector; the slowest tt path seen is about 2 ns

  reg [7:0] a, b;
  reg ci;
  wire [7:0] s;
  wire co;

  add8 dut (.A(a), .B(b), .CI(ci), .S(s), .CO(co));

  integer seed, seed_given, random_count, settle_ps, exhaustive;
  integer vectors, fixed, errors, bit_index, step, word, walked;
  time applied, last_change, worst;

  // OUTPUT EVENTS
  // The last change of any output, so that the summary gives the slowest settle that was seen.
  initial last_change = 0;
  always @(s or co) last_change = $time;

  // WATCHDOG
  // Far beyond the longest run at the default settle (fixed, random and every code, 0.7 ms).
  initial begin
    #(64'd2_000_000_000_000);
    $display("BENCH FAIL: watchdog");
    $fatal(1, "add8_tb: watchdog");
  end

  // ONE VECTOR
  task apply(input [7:0] next_a, input [7:0] next_b, input next_ci);
    reg [8:0] expected;
    begin
      a = next_a;
      b = next_b;
      ci = next_ci;
      applied = $time;
      #(settle_ps);
      expected = next_a + next_b + next_ci;
      vectors = vectors + 1;
      if (last_change > applied && last_change - applied > worst)
        worst = last_change - applied;
      if ({co, s} !== expected) begin
        errors = errors + 1;
        $display("MISMATCH vector %0d: A=%02h B=%02h CI=%0d got CO=%b S=%02h expected CO=%b S=%02h",
                 vectors, next_a, next_b, next_ci, co, s, expected[8], expected[7:0]);
      end
    end
  endtask

  // Both carry-ins of one operand pair.
  task pair(input [7:0] next_a, input [7:0] next_b);
    begin
      apply(next_a, next_b, 1'b0);
      apply(next_a, next_b, 1'b1);
    end
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed_given)) seed_given = SEED;
    seed = seed_given;
    if (!$value$plusargs("random=%d", random_count)) random_count = RANDOM;
    if (!$value$plusargs("settle_ps=%d", settle_ps)) settle_ps = SETTLE_PS;
    exhaustive = $test$plusargs("exhaustive");
    vectors = 0;
    errors = 0;
    worst = 0;
    a = 8'h00;
    b = 8'h00;
    ci = 1'b0;

    // FIXED VECTORS
    // Zero and all ones; a carry generated in bit 0 that ripples through every bit in the A + B
    // chain (from 00 + 00 to FF + 01) and in the A + B + 1 chain (from 00 + 00 to FF + 00).
    pair(8'h00, 8'h00);
    pair(8'hFF, 8'hFF);
    pair(8'h00, 8'h00);
    pair(8'hFF, 8'h01);
    pair(8'h00, 8'h00);
    pair(8'hFF, 8'h00);
    pair(8'h00, 8'h00);
    pair(8'h01, 8'hFF);
    pair(8'h00, 8'hFF);
    pair(8'h80, 8'h80);
    // alternating bits: every bit propagates, or every other bit generates
    pair(8'hAA, 8'h55);
    pair(8'h55, 8'hAA);
    pair(8'hAA, 8'hAA);
    pair(8'h55, 8'h55);
    pair(8'hAA, 8'h00);
    pair(8'h00, 8'h55);
    // each bit alone: a generate that stops in the next bit, then one that ripples out from there
    for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin
      pair(8'h01 << bit_index, 8'h01 << bit_index);
      pair(8'hFF, 8'h01 << bit_index);
    end
    fixed = vectors;

    // RANDOM VECTORS
    // $random with a seed variable follows the standard's algorithm, so a seed gives the same
    // vectors in every simulator.
    for (step = 0; step < random_count; step = step + 1) begin
      word = $random(seed);
      apply(word[7:0], word[15:8], word[16]);
    end

    // EVERY INPUT
    // All 131,072 codes of A, B and CI in counting order, after the random ones.
    walked = vectors;
    if (exhaustive)
      for (step = 0; step < 1 << 17; step = step + 1)
        apply(step[7:0], step[15:8], step[16]);
    walked = vectors - walked;

    $display("add8_tb: %0d vectors (%0d fixed, %0d random, seed %0d, %0d exhaustive), %0d errors, worst settle %0t ps of %0d ps",
             vectors, fixed, random_count, seed_given, walked, errors, worst, settle_ps);
    if (errors != 0) begin
      $display("add8_tb: FAIL");
      $display("BENCH FAIL");
      $fatal(1, "add8_tb: %0d of %0d vectors wrong", errors, vectors);
    end
    $display("add8_tb: PASS");
    $display("BENCH PASS");
    $finish;
  end
endmodule
