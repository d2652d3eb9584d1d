// A clock gate driving the clock of one flip-flop.
module clock_gate_top (clk, enable, d, reset_b, q);
  input clk, enable, d, reset_b;
  output q;
  wire gated;

  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
  sky130_fd_sc_hd__dfrtp_1 flop (.CLK(gated), .D(d), .RESET_B(reset_b), .Q(q));
endmodule
