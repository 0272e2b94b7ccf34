`timescale 1ns/1ps
module tb_gu_cd2_x1;
  localparam VECTORS = 81;              // 3 ** 4 input levels
  localparam MOVES = 8;                 // 4 inputs, each to one of its other two levels
  localparam SEQUENCES = 3 * VECTORS * MOVES;

  integer checks = 0, mismatches = 0;

  // An x input may be either level, so the result is known only if every choice agrees.
  function settle(input a, input a_n, input b, input b_n, input held);
    reg candidate, first;
    reg [3:0] try;
    integer choice;
    begin
      first = 1'b1;
      settle = 1'bx;
      for (choice = 0; choice < 16; choice = choice + 1) begin
        try = choice;
        if ((a === 1'bx || a === try[0]) && (a_n === 1'bx || a_n === try[1])
            && (b === 1'bx || b === try[2]) && (b_n === 1'bx || b_n === try[3])) begin
          candidate = (try[0] | try[1]) & (try[2] | try[3]) ? 1'b1 : try == 4'b0000 ? 1'b0 : held;
          if (first) settle = candidate;
          else if (settle !== candidate) settle = 1'bx;
          first = 1'b0;
        end
      end
    end
  endfunction

  function level(input integer code);
    level = code == 0 ? 1'b0 : code == 1 ? 1'b1 : 1'bx;
  endfunction

  function turn(input value, input forward);
    turn = value === 1'b0 ? (forward ? 1'b1 : 1'bx)
         : value === 1'b1 ? (forward ? 1'bx : 1'b0)
         : (forward ? 1'b0 : 1'b1);
  endfunction

  // SEQUENCES
  // Four inputs take too many moves from power-up to reach every held state
  // with every input vector, so each sequence first sets DONE (A then B to 1),
  // clears it (all four rails to 0) or leaves it at x. It then moves the inputs
  // one at a time to one of the 81 vectors and makes one last move. The order
  // of the inputs keeps the held state wherever the vector allows it: rails
  // going high first after a set, rails going low first after a clear.
  genvar index;
  generate
    for (index = 0; index < SEQUENCES; index = index + 1) begin : copy
      reg [3:0] rails;
      reg expected;
      wire done;
      integer preset, vector, move, phase, input_index;
      reg target;

      gu_cd2_x1 dut (.A(rails[0]), .A_N(rails[1]), .B(rails[2]), .B_N(rails[3]), .DONE(done));

      task check;
        begin
          #1;
          checks = checks + 1;
          if (done !== expected) begin
            mismatches = mismatches + 1;
            if (mismatches <= 10)
              $display("MISMATCH sequence %0d: A=%b A_N=%b B=%b B_N=%b gives DONE=%b, expected %b",
                       index, rails[0], rails[1], rails[2], rails[3], done, expected);
          end
        end
      endtask

      task drive(input integer which, input value);
        begin
          rails[which] = value;
          expected = settle(rails[0], rails[1], rails[2], rails[3], expected);
          check;
        end
      endtask

      initial begin
        preset = index / (VECTORS * MOVES);
        vector = (index / MOVES) % VECTORS;
        move = index % MOVES;
        rails = 4'bxxxx;
        expected = 1'bx;
        check;

        // PRESET
        if (preset == 1) begin
          drive(0, 1'b1);
          drive(2, 1'b1);
        end else if (preset == 2) begin
          for (input_index = 0; input_index < 4; input_index = input_index + 1)
            drive(input_index, 1'b0);
        end

        // VECTOR
        for (phase = 0; phase < 3; phase = phase + 1)
          for (input_index = 0; input_index < 4; input_index = input_index + 1) begin
            target = level((vector / (3 ** input_index)) % 3);
            if (target === level(preset == 2 ? (3 - phase) % 3 : (phase + 1) % 3) && rails[input_index] !== target)
              drive(input_index, target);
          end

        // LAST MOVE
        drive(move / 2, turn(rails[move / 2], move % 2));
      end
    end
  endgenerate

  // COUNT
  initial begin
    #20;
    $display("tb_gu_cd2_x1: %0d checks, %0d mismatches", checks, mismatches);
    $finish;
  end
endmodule
