// A flip-flop whose reset pin is left open.
module unconnected_pin(clk, d, q);
  input clk;
  input d;
  output q;
  sg13g2_dfrbpq_1 u_ff (
    .CLK(clk),
    .D(d),
    .Q(q),
    .RESET_B()
  );
endmodule
