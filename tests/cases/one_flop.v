module one_flop (clk, d, reset_b, q, q_n);
  input clk, d, reset_b;
  output q, q_n;
  sg13g2_dfrbp_1 ff (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q), .Q_N(q_n));
endmodule
