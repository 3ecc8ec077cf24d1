// One dfrtp_1 clocked through one buf_1, the two cells of tests/cases/write.
module buffered_flop (clk, reset_b, d, q);
  input clk;
  input reset_b;
  input d;
  output q;
  wire clk_buffered;

  sky130_fd_sc_hd__buf_1 clock_buffer (.A(clk), .X(clk_buffered));
  sky130_fd_sc_hd__dfrtp_1 flop (.CLK(clk_buffered), .D(d), .RESET_B(reset_b), .Q(q));
endmodule
