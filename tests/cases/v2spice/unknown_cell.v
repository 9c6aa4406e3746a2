// A cell that the kit library does not have.
module unknown_cell(a, y);
  input a;
  output y;
  sg13g2_inv_3 u_inv (
    .A(a),
    .Y(y)
  );
endmodule
