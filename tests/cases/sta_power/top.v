module top (CLK, D, Q);
  input CLK;
  input D;
  output Q;
  uc_dff u1 (.CLK(CLK), .D(D), .Q(Q));
endmodule
