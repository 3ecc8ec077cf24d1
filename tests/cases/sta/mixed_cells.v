// buffered_dfrtp_2.v with a kit buf_1 on d, a cell our library does not hold.
module buffered_flop (clk, reset_b, d, q);
  input clk;
  input reset_b;
  input d;
  output q;
  wire clk_buffered;
  wire d_buffered;

  sky130_fd_sc_hd__clkbuf_4 clock_buffer (.A(clk), .X(clk_buffered));
  sky130_fd_sc_hd__buf_1 data_buffer (.A(d), .X(d_buffered));
  sky130_fd_sc_hd__dfrtp_2 flop (.CLK(clk_buffered), .D(d_buffered), .RESET_B(reset_b), .Q(q));
endmodule
