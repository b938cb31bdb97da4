// -----------------------------------------------------------------------------
// inv_wire_inv.v    inverter driving one wire to a second inverter
// -----------------------------------------------------------------------------
module top (in, out);
  input in;
  output out;
  wire far;

  sg13g2_inv_1 u1 (.A(in), .Y(far));
  sg13g2_inv_1 u2 (.A(far), .Y(out));
endmodule
