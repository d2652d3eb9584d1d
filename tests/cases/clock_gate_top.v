// A clock gate driving the clock of one flip-flop.
module clock_gate_top (clk, enable, d, q);
  input clk, enable, d;
  output q;
  wire gated;

  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
  sky130_fd_sc_hd__dfxtp_4 flop (.CLK(gated), .D(d), .Q(q));
endmodule
