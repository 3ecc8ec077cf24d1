// One dfrtp_2 clocked through one clkbuf_4, under the names lvf_pocv.tcl reports.
module buffered_flop (clk, reset_b, d, q);
  input clk;
  input reset_b;
  input d;
  output q;
  wire clk_buffered;

  sky130_fd_sc_hd__clkbuf_4 clock_buffer (.A(clk), .X(clk_buffered));
  sky130_fd_sc_hd__dfrtp_2 flop (.CLK(clk_buffered), .D(d), .RESET_B(reset_b), .Q(q));
endmodule
