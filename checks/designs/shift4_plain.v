module shift4_plain (input clk, input rst_n, input d, output [3:0] q);
  reg [3:0] r;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) r <= 4'b0;
    else r <= {r[2:0], d};
  assign q = r;
endmodule
