// This completion detector sets DONE when both dual-rail bits are valid and clears it when both are spacer.
`timescale 1ns/1ps
`celldefine

// Yosys cannot read a UDP, so it sees this cell as a black box.
`ifndef SYNTHESIS
// An illegal pair (both rails high) turns on both of its parallel NMOS and neither of its series PMOS, so the
// transistors take it as a valid bit, and so does this table. An x rail gives x on DONE unless every level it
// could have leads to the same DONE.
primitive gu_cd2_x1_state (q, a, a_n, b, b_n);
  output q;
  reg q;
  input a, a_n, b, b_n;

  table
  // a a_n b b_n : q : q+
     1  ?  1  ?  : ? : 1;
     1  ?  ?  1  : ? : 1;
     ?  1  1  ?  : ? : 1;
     ?  1  ?  1  : ? : 1;
     0  0  0  0  : ? : 0;
     0  0  ?  ?  : 0 : 0;
     ?  ?  0  0  : 0 : 0;
     1  ?  ?  ?  : 1 : 1;
     ?  1  ?  ?  : 1 : 1;
     ?  ?  1  ?  : 1 : 1;
     ?  ?  ?  1  : 1 : 1;
  endtable
endprimitive
`endif

`ifdef SYNTHESIS
(* blackbox *)
`endif
module gu_cd2_x1 (A, A_N, B, B_N, DONE);
  input A;
  input A_N;
  input B;
  input B_N;
  output DONE;

`ifndef SYNTHESIS
  gu_cd2_x1_state state (DONE, A, A_N, B, B_N);
`endif

endmodule
`endcelldefine
