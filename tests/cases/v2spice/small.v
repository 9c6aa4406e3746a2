// Hand-written gate netlist for the converter's tests: a 2-bit bus in and
// out, kit cells of three kinds, a tie cell, an escaped name and an assign.
module small(clk, a, y, z);
  input clk;
  input [1:0] a;
  output [1:0] y;
  output z;
  wire \n$1 ;
  wire lo;
  wire nz;
  wire w;
  sg13g2_nand2_1 u_nand (
    .A(a[1]),
    .B(a[0]),
    .Y(\n$1 )
  );
  sg13g2_inv_1 u_inv (
    .A(\n$1 ),
    .Y(y[1])
  );
  sg13g2_tielo u_tie (
    .L_LO(lo)
  );
  sg13g2_dfrbpq_1 u_ff (
    .RESET_B(a[1]),
    .D(lo),
    .CLK(clk),
    .Q(w)
  );
  assign y[0] = w;
  sg13g2_inv_1 \u_out[0] (
    .Y(nz),
    .A(y[0])
  );
  sg13g2_inv_1 u_out2 (
    .A(nz),
    .Y(z)
  );
endmodule
