// a small sequential design of sky130_fd_sc_hd cells, timed by tests/sta/arrivals.tcl
module arrivals (clk, rst_n, a, b, en, se, si, y, z);
  input clk, rst_n, a, b, en, se, si;
  output y, z;
  wire ck, gclk, n1, q1, n2, q2, n3, q3, n4, q4, ql, n5;

  // clock: buffer, then a clock gate for r4
  sky130_fd_sc_hd__clkbuf_4 u_ck (.A(clk), .X(ck));
  sky130_fd_sc_hd__dlclkp_2 u_cg (.CLK(ck), .GATE(en), .GCLK(gclk));

  // input to register
  sky130_fd_sc_hd__nand2_1 u_n1 (.A(a), .B(b), .Y(n1));
  sky130_fd_sc_hd__dfxtp_4 r1 (.CLK(ck), .D(n1), .Q(q1));

  // register to register; r2 reset by rst_n
  sky130_fd_sc_hd__xor2_1 u_x2 (.A(q1), .B(q3), .X(n2));
  sky130_fd_sc_hd__dfrtp_1 r2 (.CLK(ck), .D(n2), .RESET_B(rst_n), .Q(q2));
  sky130_fd_sc_hd__inv_1 u_i3 (.A(q2), .Y(n3));
  sky130_fd_sc_hd__sdfxtp_2 r3 (.CLK(ck), .D(n3), .SCD(si), .SCE(se), .Q(q3));
  sky130_fd_sc_hd__and2_1 u_a4 (.A(q1), .B(q2), .X(n4));
  sky130_fd_sc_hd__edfxtp_1 r4 (.CLK(gclk), .D(n4), .DE(b), .Q(q4));

  // register to latch (transparent while ck is low) to output y
  sky130_fd_sc_hd__dlxtn_1 l5 (.D(q4), .GATE_N(ck), .Q(ql));
  sky130_fd_sc_hd__buf_2 u_b6 (.A(ql), .X(y));

  // register to output z
  sky130_fd_sc_hd__nor2_1 u_o7 (.A(q3), .B(q2), .Y(n5));
  sky130_fd_sc_hd__buf_2 u_b7 (.A(n5), .X(z));
endmodule
