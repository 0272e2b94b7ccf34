`timescale 1ns/1ps
module tb_gu_dcvsl_xor2;
  reg PRE, A, A_N, B, B_N;
  wire Y, Y_N;
  integer checks = 0, mismatches = 0;
  integer code, order, vector, pair, timing;
  reg a, b;

  gu_dcvsl_xor2 dut (.PRE(PRE), .A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y), .Y_N(Y_N));

  task expect_rails(input y, input y_n, input [8*32-1:0] what);
    begin
      #1;
      checks = checks + 1;
      if (Y !== y || Y_N !== y_n) begin
        mismatches = mismatches + 1;
        $display("MISMATCH %0s, code A=%b B=%b: PRE=%b A=%b A_N=%b B=%b B_N=%b gives Y=%b Y_N=%b, expected %b %b",
                 what, a, b, PRE, A, A_N, B, B_N, Y, Y_N, y, y_n);
      end
    end
  endtask

  task precharge;
    begin
      PRE = 1'b0;
      expect_rails(1'b1, 1'b1, "precharge");
    end
  endtask

  task spacer;
    begin
      {A, A_N, B, B_N} = 4'b0000;
    end
  endtask

  task send_a;
    begin
      A = a;
      A_N = !a;
    end
  endtask

  task send_b;
    begin
      B = b;
      B_N = !b;
    end
  endtask

  task expect_result(input [8*32-1:0] what);
    expect_rails(a ^ b, !(a ^ b), what);
  endtask

  task send_other(input integer illegal_pair);
    begin
      if (illegal_pair == 0) send_b;
      if (illegal_pair == 1) send_a;
    end
  endtask

  task send_illegal(input integer illegal_pair);
    begin
      if (illegal_pair != 1) {A, A_N} = 2'b11;
      if (illegal_pair != 0) {B, B_N} = 2'b11;
    end
  endtask

  initial begin
    // X START
    // Evaluation before any precharge leaves the rails at x, as in the silicon.
    a = 1'b0;
    b = 1'b0;
    spacer;
    PRE = 1'b1;
    expect_rails(1'bx, 1'bx, "evaluate from power-up");
    precharge;
    spacer;
    expect_rails(1'b1, 1'b1, "spacer in precharge");

    // EVERY CODE, INPUTS RETURNED PAIR BY PAIR
    for (code = 0; code < 4; code = code + 1)
      for (order = 0; order < 2; order = order + 1) begin
        {a, b} = code;
        precharge;
        send_a;
        send_b;
        expect_rails(1'b1, 1'b1, "code in precharge");
        PRE = 1'b1;
        expect_result("evaluate");
        #20;
        expect_result("stall");
        if (order == 0) {A, A_N} = 2'b00;
        else {B, B_N} = 2'b00;
        expect_result("first pair to spacer");
        spacer;
        expect_result("second pair to spacer");
        #20;
        expect_result("stall in spacer");
        precharge;
      end

    // EVERY CODE, ANY LEGAL INPUT AFTER EVALUATION
    // Once a rail has fallen the other tree is cut off. Illegal pairs have their own section.
    for (code = 0; code < 4; code = code + 1) begin
      {a, b} = code;
      precharge;
      send_a;
      send_b;
      PRE = 1'b1;
      expect_result("evaluate");
      for (vector = 0; vector < 16; vector = vector + 1)
        if (vector[3:2] != 2'b11 && vector[1:0] != 2'b11) begin
          {A, A_N, B, B_N} = vector;
          expect_result("inputs after evaluation");
        end
      precharge;
      spacer;
    end

    // ILLEGAL PAIRS
    // Pair 0 is A, 1 is B and 2 is both. Timing 0: the pair is there at the evaluate edge.
    // Timing 1: it arrives on a fresh evaluation. Timing 2: it arrives after a valid code has evaluated.
    for (pair = 0; pair < 3; pair = pair + 1)
      for (code = 0; code < 4; code = code + 1)
        for (timing = 0; timing < 3; timing = timing + 1) begin
          {a, b} = code;
          precharge;
          spacer;
          case (timing)
            0: begin
              send_other(pair);
              send_illegal(pair);
              expect_rails(1'b1, 1'b1, "illegal pair in precharge");
              PRE = 1'b1;
            end
            1: begin
              send_other(pair);
              PRE = 1'b1;
              expect_rails(1'b1, 1'b1, "fresh evaluation");
              send_illegal(pair);
            end
            2: begin
              send_a;
              send_b;
              PRE = 1'b1;
              expect_result("evaluate before the illegal pair");
              send_illegal(pair);
            end
          endcase
          expect_rails(1'bx, 1'bx, "illegal pair");
          send_a;
          send_b;
          expect_rails(1'bx, 1'bx, "valid code after the illegal pair");
          spacer;
          #20;
          expect_rails(1'bx, 1'bx, "spacer after the illegal pair");
          send_illegal(pair);
          PRE = 1'b0;
          expect_rails(1'b1, 1'b1, "precharge with the illegal pair");
          send_a;
          send_b;
          expect_rails(1'b1, 1'b1, "valid code in precharge");
          PRE = 1'b1;
          expect_result("evaluate after the illegal pair");
          precharge;
          spacer;
        end

    // SPACER AT THE EVALUATE EDGE
    a = 1'b0;
    b = 1'b0;
    precharge;
    spacer;
    PRE = 1'b1;
    expect_rails(1'b1, 1'b1, "spacer at the edge");
    #100;
    expect_rails(1'b1, 1'b1, "stall in spacer");
    precharge;

    // LATE MONOTONIC ARRIVAL
    // Order 0 and 1: one pair before the edge, the other after it.
    // Order 2 and 3: both pairs after the edge, one at a time. Order 4: both at once.
    for (code = 0; code < 4; code = code + 1)
      for (order = 0; order < 5; order = order + 1) begin
        {a, b} = code;
        precharge;
        spacer;
        if (order == 0) send_a;
        if (order == 1) send_b;
        PRE = 1'b1;
        expect_rails(1'b1, 1'b1, "edge before all data");
        #5;
        case (order)
          0: send_b;
          1: send_a;
          2: begin send_a; expect_rails(1'b1, 1'b1, "one pair late"); send_b; end
          3: begin send_b; expect_rails(1'b1, 1'b1, "one pair late"); send_a; end
          4: begin send_a; send_b; end
        endcase
        expect_result("late arrival");
        spacer;
        expect_result("spacer after late arrival");
        precharge;
      end

    $display("tb_gu_dcvsl_xor2: %0d checks, %0d mismatches", checks, mismatches);
    $finish;
  end
endmodule
