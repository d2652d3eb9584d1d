// One flip-flop whose setup check is read back from OpenSTA.
module lookup_top (clk, d, q);
  input clk, d;
  output q;

  lookup_dff flop (.CLK(clk), .D(d), .Q(q));
endmodule
