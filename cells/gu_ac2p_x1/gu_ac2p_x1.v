// This asymmetric C-element sets Q when A and P are high and clears it as soon as A falls.
`timescale 1ns/1ps
`celldefine

// Yosys cannot read a UDP, so it sees this cell as a black box.
`ifndef SYNTHESIS
primitive gu_ac2p_x1_state (q, a, p);
  output q;
  reg q;
  input a, p;

  table
  // a p : q : q+
     0 ? : ? : 0;
     1 1 : ? : 1;
     1 0 : ? : -;
     x 0 : 0 : 0;
     1 x : 1 : 1;
  endtable
endprimitive
`endif

`ifdef SYNTHESIS
(* blackbox *)
`endif
module gu_ac2p_x1 (A, P, Q);
  input A;
  input P;
  output Q;

`ifndef SYNTHESIS
  gu_ac2p_x1_state state (Q, A, P);
`endif

endmodule
`endcelldefine
