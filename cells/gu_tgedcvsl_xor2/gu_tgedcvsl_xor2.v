// This TG-EDCVSL XOR2 evaluates the code held by its transmission gates and keeps its rails until precharge.
`timescale 1ns/1ps
`celldefine

// Yosys cannot read a UDP, so it sees this cell as a black box.
`ifndef SYNTHESIS
primitive gu_tgedcvsl_xor2_select (out, pass_low, pass_high, low, high);
  output out;
  reg out;
  input pass_low, pass_high, low, high;

  // Each select node is a pair of transmission gates. Its PMOS take their gates
  // from local inverters, so with the select pair at spacer both gates are off
  // and the node keeps its charge. With both select rails high the two inputs
  // are joined.
  table
  // pass_low pass_high low high : out : out+
        1        0       0    ?  :  ?  :  0;
        1        0       1    ?  :  ?  :  1;
        0        1       ?    0  :  ?  :  0;
        0        1       ?    1  :  ?  :  1;
        0        0       ?    ?  :  ?  :  -;
        1        1       0    0  :  ?  :  0;
        1        1       1    1  :  ?  :  1;
        x        0       0    ?  :  0  :  0;
        x        0       1    ?  :  1  :  1;
        0        x       ?    0  :  0  :  0;
        0        x       ?    1  :  1  :  1;
        1        x       0    0  :  ?  :  0;
        1        x       1    1  :  ?  :  1;
        x        1       0    0  :  ?  :  0;
        x        1       1    1  :  ?  :  1;
        x        x       0    0  :  0  :  0;
        x        x       1    1  :  1  :  1;
  endtable
endprimitive

primitive gu_tgedcvsl_xor2_rail (rail, pre, pull, other, illegal);
  output rail;
  reg rail;
  input pre, pull, other, illegal;

  // The tree reaches its rail through an NMOS gated by the other rail, so once
  // either rail is low the high one is cut off and both keep their levels.
  // An illegal input pair in evaluation sends both rails to x until PRE falls.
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
module gu_tgedcvsl_xor2 (PRE, A, A_N, B, B_N, Y, Y_N);
  input PRE;
  input A;
  input A_N;
  input B;
  input B_N;
  output Y;
  output Y_N;

`ifndef SYNTHESIS
  wire f, fn, a_both, b_both, illegal;

  // TRANSMISSION-GATE BLOCK
  // f = A xor B drives the Y_N tree, fn the Y tree.
  gu_tgedcvsl_xor2_select select_f (f, A_N, A, B, B_N);
  gu_tgedcvsl_xor2_select select_fn (fn, A_N, A, B_N, B);

  // ILLEGAL PAIRS
  and (a_both, A, A_N);
  and (b_both, B, B_N);
  or (illegal, a_both, b_both);

  // RAILS
  gu_tgedcvsl_xor2_rail rail (Y, PRE, fn, Y_N, illegal);
  gu_tgedcvsl_xor2_rail rail_n (Y_N, PRE, f, Y, illegal);
`endif

endmodule
`endcelldefine
