module latch_register (input clk, input clk_n, input d, output q);
  wire m;
  sg13g2_dlhq_1 master (.D(d), .GATE(clk_n), .Q(m));
  sg13g2_dlhq_1 slave (.D(m), .GATE(clk), .Q(q));
endmodule
