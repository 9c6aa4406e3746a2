// An inverter with a pin the kit cell does not have.
module unknown_pin(a, y);
  input a;
  output y;
  sg13g2_inv_1 u_inv (
    .A(a),
    .Z(y)
  );
endmodule
