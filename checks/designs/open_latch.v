module open_latch (input d, output q);
  sg13g2_dlhq_1 lat (.D(d), .GATE(1'b1), .Q(q));
endmodule
