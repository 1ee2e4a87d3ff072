// an 8-bit shift register with an enable: on clk's rising edge, while en is 1, q[0] takes din and q[i] takes q[i-1]
module shift8_en (clk, en, din, q);
  input clk, en, din;
  output reg [7:0] q;

  always @(posedge clk)
    if (en)
      q <= {q[6:0], din};
endmodule
