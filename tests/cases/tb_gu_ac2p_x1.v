`timescale 1ns/1ps
module tb_gu_ac2p_x1;
  localparam MOVES = 5;
  localparam SEQUENCES = 1024;          // 4 ** MOVES

  integer checks = 0, mismatches = 0;

  // An x input may be either level, so the result is known only if every choice agrees.
  function settle(input a, input p, input held);
    reg candidate, first;
    integer try_a, try_p;
    begin
      first = 1'b1;
      settle = 1'bx;
      for (try_a = 0; try_a < 2; try_a = try_a + 1)
        for (try_p = 0; try_p < 2; try_p = try_p + 1)
          if ((a === 1'bx || a === try_a[0]) && (p === 1'bx || p === try_p[0])) begin
            candidate = try_a == 0 ? 1'b0 : try_p == 1 ? 1'b1 : held;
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
      reg a, p, expected;
      wire q;
      integer step;
      reg [1:0] move;

      gu_ac2p_x1 dut (.A(a), .P(p), .Q(q));

      initial begin
        expected = 1'bx;
        for (step = 0; step <= MOVES; step = step + 1) begin
          if (step > 0) begin
            move = (index >> (2 * (step - 1))) & 3;
            if (move[1]) p = turn(p, move[0]);
            else a = turn(a, move[0]);
            expected = settle(a, p, expected);
          end
          #1;
          checks = checks + 1;
          if (q !== expected) begin
            mismatches = mismatches + 1;
            if (mismatches <= 10)
              $display("MISMATCH sequence %0d step %0d: A=%b P=%b gives Q=%b, expected %b",
                       index, step, a, p, q, expected);
          end
        end
      end
    end
  endgenerate

  // COUNT
  initial begin
    #(MOVES + 2);
    $display("tb_gu_ac2p_x1: %0d checks, %0d mismatches", checks, mismatches);
    $finish;
  end
endmodule
