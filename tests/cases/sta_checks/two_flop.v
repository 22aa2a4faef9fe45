// ------------------------------------------------------------------------------------------------------------
// two_flop.v  Two dfxtp_1 flops in series on one clock
// ------------------------------------------------------------------------------------------------------------

module two_flop (clk, d, q);
  input  clk;
  input  d;
  output q;
  wire   n1;

  sky130_fd_sc_hd__dfxtp_1 u1 (.CLK(clk), .D(d),  .Q(n1));
  sky130_fd_sc_hd__dfxtp_1 u2 (.CLK(clk), .D(n1), .Q(q));
endmodule
