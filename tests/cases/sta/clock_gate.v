// a clock gate of sky130_fd_sc_hd cells, timed by tests/sta/clock_gate.tcl: r_en registers the enable on clk,
// u_cg (dlclkp_2) gates clk with it, and the gated clock clocks r_q
module clock_gate (clk, en, d, q);
  input clk, en, d;
  output q;
  wire en_q, gclk;

  sky130_fd_sc_hd__dfxtp_4 r_en (.CLK(clk), .D(en), .Q(en_q));
  sky130_fd_sc_hd__dlclkp_2 u_cg (.CLK(clk), .GATE(en_q), .GCLK(gclk));
  sky130_fd_sc_hd__dfxtp_4 r_q (.CLK(gclk), .D(d), .Q(q));
endmodule
