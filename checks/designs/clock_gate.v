module clock_gate (input clk, input en, output gclk);
  sg13g2_lgcp_1 icg (.CLK(clk), .GATE(en), .GCLK(gclk));
endmodule
