module c2_top (a, b, q);
  input a, b;
  output q;
  gu_c2_x1 u1 (.A(a), .B(b), .Q(q));
endmodule
