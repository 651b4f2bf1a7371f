module latch_register_reset (input clk, input rst_n, input d, output q);
  wire m;
  sg13g2_dlhq_1 master (.D(d), .GATE(clk), .Q(m));
  sg13g2_dllrq_1 slave (.D(m), .GATE_N(clk), .RESET_B(rst_n), .Q(q));
endmodule
