// Two dfrtp_2 in a row, clocked through one clkbuf_4.
module two_flops (clk, reset_b, d, q);
  input clk;
  input reset_b;
  input d;
  output q;
  wire clk_buffered;
  wire stage;

  sky130_fd_sc_hd__clkbuf_4 clock_buffer (.A(clk), .X(clk_buffered));
  sky130_fd_sc_hd__dfrtp_2 first (.CLK(clk_buffered), .D(d), .RESET_B(reset_b), .Q(stage));
  sky130_fd_sc_hd__dfrtp_2 second (.CLK(clk_buffered), .D(stage), .RESET_B(reset_b), .Q(q));
endmodule
