module luzbin_binning (clk, rst_n);
  input clk;
  input rst_n;
  sky130_fd_sc_hd__dfrtp_1 \count1[0]$_DFF_PN0_  (.CLK(gclk1), .D(n1), .RESET_B(rst_n), .Q(c0));
  sky130_fd_sc_hd__dfxtp_1 \seen[1]$_DFF_P_  (.CLK(gcap), .D(n2), .Q(s1));
  sky130_fd_sc_hd__dlclkp_1 gate_count1 (.CLK(clk), .GATE(inc1), .GCLK(gclk1));
  sky130_fd_sc_hd__nor2_1 _101_ (.A(a), .B(b), .Y(n1));
  sky130_fd_sc_hd__clkbuf_2 clkbuf_0_clk (.A(clk), .X(clkb));
endmodule
