`timescale 1ns/1ps
module tb_gu_tgedcvsl_xor2;
  reg PRE, A, A_N, B, B_N;
  wire Y, Y_N;
  integer checks = 0, mismatches = 0;
  integer code, last, order, vector, pair, timing;
  reg a, b;

  gu_tgedcvsl_xor2 dut (.PRE(PRE), .A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y), .Y_N(Y_N));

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
    {A, A_N, B, B_N} = 4'b0000;
  endtask

  task send;
    begin
      A = a;
      A_N = !a;
      B = b;
      B_N = !b;
    end
  endtask

  task expect_result(input [8*32-1:0] what);
    expect_rails(a ^ b, !(a ^ b), what);
  endtask

  task evaluate;
    begin
      precharge;
      send;
      expect_rails(1'b1, 1'b1, "code in precharge");
      PRE = 1'b1;
      expect_result("evaluate");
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
    // Before a valid A pair the select nodes hold unknown charge, as in the silicon.
    a = 1'b0;
    b = 1'b0;
    spacer;
    PRE = 1'b1;
    expect_rails(1'bx, 1'bx, "evaluate from power-up");
    precharge;
    PRE = 1'b1;
    expect_rails(1'bx, 1'bx, "spacer before any code");
    precharge;

    // EVERY CODE, INPUTS RETURNED PAIR BY PAIR
    for (code = 0; code < 4; code = code + 1)
      for (order = 0; order < 2; order = order + 1) begin
        {a, b} = code;
        evaluate;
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
    for (code = 0; code < 4; code = code + 1) begin
      {a, b} = code;
      evaluate;
      for (vector = 0; vector < 16; vector = vector + 1)
        if (vector[3:2] != 2'b11 && vector[1:0] != 2'b11) begin
          {A, A_N, B, B_N} = vector;
          expect_result("inputs after evaluation");
        end
      precharge;
      spacer;
    end

    // SPACER AT THE EVALUATE EDGE
    // With A leaving first the select nodes keep the last code, which the next edge evaluates again.
    // With B leaving first they fall to 0, so neither rail falls.
    for (last = 0; last < 4; last = last + 1)
      for (order = 0; order < 2; order = order + 1) begin
        {a, b} = last;
        evaluate;
        if (order == 0) {A, A_N} = 2'b00;
        else {B, B_N} = 2'b00;
        spacer;
        precharge;
        PRE = 1'b1;
        if (order == 0) expect_result("spacer after A left first");
        else expect_rails(1'b1, 1'b1, "spacer after B left first");
        #100;
        if (order == 0) expect_result("stall in spacer, A left first");
        else expect_rails(1'b1, 1'b1, "stall in spacer, B left first");
        precharge;
      end

    // CODE CHANGES IN PRECHARGE
    // Only the code present at the edge counts.
    for (last = 0; last < 4; last = last + 1)
      for (code = 0; code < 4; code = code + 1) begin
        {a, b} = last;
        precharge;
        send;
        spacer;
        {a, b} = code;
        send;
        PRE = 1'b1;
        expect_result("code after another in precharge");
        precharge;
        spacer;
      end

    // ILLEGAL PAIRS
    // Pair 0 is A, 1 is B and 2 is both. Timing 0: at the evaluate edge. Timing 1: after evaluation.
    for (pair = 0; pair < 3; pair = pair + 1)
      for (code = 0; code < 4; code = code + 1)
        for (timing = 0; timing < 2; timing = timing + 1) begin
          {a, b} = code;
          precharge;
          send;
          if (timing == 0) begin
            send_illegal(pair);
            expect_rails(1'b1, 1'b1, "illegal pair in precharge");
            PRE = 1'b1;
          end else begin
            PRE = 1'b1;
            expect_result("evaluate before the illegal pair");
            send_illegal(pair);
          end
          expect_rails(1'bx, 1'bx, "illegal pair");
          send;
          expect_rails(1'bx, 1'bx, "valid code after the illegal pair");
          spacer;
          #20;
          expect_rails(1'bx, 1'bx, "spacer after the illegal pair");
          precharge;
          send;
          PRE = 1'b1;
          expect_result("evaluate after the illegal pair");
          precharge;
          spacer;
        end

    $display("tb_gu_tgedcvsl_xor2: %0d checks, %0d mismatches", checks, mismatches);
    $finish;
  end
endmodule
