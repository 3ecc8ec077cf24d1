// One dfrtp_2 clocked straight from the port.
module one_flop (clk, reset_b, d, q);
  input clk;
  input reset_b;
  input d;
  output q;

  sky130_fd_sc_hd__dfrtp_2 flop (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q));
endmodule
