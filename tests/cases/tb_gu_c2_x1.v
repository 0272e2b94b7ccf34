`timescale 1ns/1ps
module tb_gu_c2_x1;
  localparam MOVES = 5;
  localparam SEQUENCES = 1024;          // 4 ** MOVES

  integer checks = 0, mismatches = 0;

  // An x input may be either level, so the result is known only if every choice agrees.
  function settle(input a, input b, input held);
    reg candidate, first;
    integer try_a, try_b;
    begin
      first = 1'b1;
      settle = 1'bx;
      for (try_a = 0; try_a < 2; try_a = try_a + 1)
        for (try_b = 0; try_b < 2; try_b = try_b + 1)
          if ((a === 1'bx || a === try_a[0]) && (b === 1'bx || b === try_b[0])) begin
            candidate = try_a == try_b ? try_a[0] : held;
            if (first) settle = candidate;
            else if (settle !== candidate) settle = 1'bx;
            first = 1'b0;
          end
    end
  endfunction

  function turn(input level, input forward);
    turn = level === 1'b0 ? (forward ? 1'b1 : 1'bx)
         : level === 1'b1 ? (forward ? 1'bx : 1'b0)
         : (forward ? 1'b0 : 1'b1);
  endfunction

  // SEQUENCES
  // Each sequence has its own instance, so every one starts from power-up with
  // both inputs at x. A move turns one input to one of its other two levels,
  // because two inputs moving at once race in the silicon as well.
  genvar index;
  generate
    for (index = 0; index < SEQUENCES; index = index + 1) begin : copy
      reg a, b, expected;
      wire q;
      integer step;
      reg [1:0] move;

      gu_c2_x1 dut (.A(a), .B(b), .Q(q));

      initial begin
        expected = 1'bx;
        for (step = 0; step <= MOVES; step = step + 1) begin
          if (step > 0) begin
            move = (index >> (2 * (step - 1))) & 3;
            if (move[1]) b = turn(b, move[0]);
            else a = turn(a, move[0]);
            expected = settle(a, b, expected);
          end
          #1;
          checks = checks + 1;
          if (q !== expected) begin
            mismatches = mismatches + 1;
            if (mismatches <= 10)
              $display("MISMATCH sequence %0d step %0d: A=%b B=%b gives Q=%b, expected %b",
                       index, step, a, b, q, expected);
          end
        end
      end
    end
  endgenerate

  // COUNT
  initial begin
    #(MOVES + 2);
    $display("tb_gu_c2_x1: %0d checks, %0d mismatches", checks, mismatches);
    $finish;
  end
endmodule
