// This Muller C-element holds its output while A and B differ.
`timescale 1ns/1ps
`celldefine

// Yosys cannot read a UDP, so it sees this cell as a black box.
`ifndef SYNTHESIS
primitive gu_c2_x1_state (q, a, b);
  output q;
  reg q;
  input a, b;

  table
  // a b : q : q+
     0 0 : ? : 0;
     1 1 : ? : 1;
     0 1 : ? : -;
     1 0 : ? : -;
     0 x : 0 : 0;
     x 0 : 0 : 0;
     1 x : 1 : 1;
     x 1 : 1 : 1;
  endtable
endprimitive
`endif

`ifdef SYNTHESIS
(* blackbox *)
`endif
module gu_c2_x1 (A, B, Q);
  input A;
  input B;
  output Q;

`ifndef SYNTHESIS
  gu_c2_x1_state state (Q, A, B);
`endif

endmodule
`endcelldefine
