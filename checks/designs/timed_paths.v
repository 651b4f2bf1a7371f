module timed_paths (input clk, input d, output q2);
  wire gclk, q1, q1_n, q2_n;
  sg13g2_lgcp_1 icg (.CLK(clk), .GATE(1'b1), .GCLK(gclk));
  sg13g2_dfrbp_1 ff1 (.CLK(gclk), .D(d), .RESET_B(1'b1), .Q(q1), .Q_N(q1_n));
  sg13g2_dfrbp_1 ff2 (.CLK(gclk), .D(q1), .RESET_B(1'b1), .Q(q2), .Q_N(q2_n));
endmodule
