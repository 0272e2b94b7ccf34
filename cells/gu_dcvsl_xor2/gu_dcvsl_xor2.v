// This Dy-DCVSL XOR2 holds its evaluated rails until the next precharge.
`timescale 1ns/1ps
`celldefine

// Yosys cannot read a UDP, so it sees this cell as a black box.
`ifndef SYNTHESIS
primitive gu_dcvsl_xor2_rail (rail, pre, pull, other, illegal);
  output rail;
  reg rail;
  input pre, pull, other, illegal;

  // The tree reaches its rail through an NMOS gated by the other rail, so once
  // either rail is low the high one is cut off and both keep their levels.
  // An illegal input pair in evaluation sends both rails to x. No row takes a
  // rail out of x while the other rail is x, so both stay x until PRE falls.
  table
  // pre pull other illegal : rail : rail+
      0   ?    ?     ?      :  ?   :  1;
      1   ?    ?     1      :  ?   :  x;
      1   ?    ?     x      :  ?   :  x;
      1   1    1     0      :  ?   :  0;
      1   0    ?     0      :  ?   :  -;
      1   1    0     0      :  ?   :  -;
      1   x    0     0      :  ?   :  -;
      1   x    1     0      :  0   :  0;
      1   1    x     0      :  0   :  0;
      1   x    x     0      :  0   :  0;
      x   0    ?     0      :  1   :  1;
      x   1    0     0      :  1   :  1;
      x   x    0     0      :  1   :  1;
  endtable
endprimitive
`endif

`ifdef SYNTHESIS
(* blackbox *)
`endif
module gu_dcvsl_xor2 (PRE, A, A_N, B, B_N, Y, Y_N);
  input PRE;
  input A;
  input A_N;
  input B;
  input B_N;
  output Y;
  output Y_N;

`ifndef SYNTHESIS
  wire a_b, an_bn, a_bn, an_b, pull_y, pull_y_n;
  wire a_both, b_both, illegal;

  // TREES
  and (a_b, A, B);
  and (an_bn, A_N, B_N);
  and (a_bn, A, B_N);
  and (an_b, A_N, B);
  or (pull_y, a_b, an_bn);
  or (pull_y_n, a_bn, an_b);

  // ILLEGAL PAIRS
  and (a_both, A, A_N);
  and (b_both, B, B_N);
  or (illegal, a_both, b_both);

  // RAILS
  gu_dcvsl_xor2_rail rail (Y, PRE, pull_y, Y_N, illegal);
  gu_dcvsl_xor2_rail rail_n (Y_N, PRE, pull_y_n, Y, illegal);
`endif

endmodule
`endcelldefine
