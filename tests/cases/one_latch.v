module one_latch (d, gate, q);
  input d, gate;
  output q;
  sg13g2_dlhq_1 lat (.D(d), .GATE(gate), .Q(q));
endmodule
