module latch_register_reset (input clk, input clk_n, input rst_n, input d, output q);
  wire m;
  sg13g2_dlhq_1 master (.D(d), .GATE(clk_n), .Q(m));
  sg13g2_dllrq_1 slave (.D(m), .GATE_N(clk_n), .RESET_B(rst_n), .Q(q));
endmodule
