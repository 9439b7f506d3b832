// slewlab_maj3_2: X = MAJ(A, B, C), mirror stage + output inverter. Stack positions: C next to the
// mirror output, A next to it in the series branch and at the rail in the carry branch,
// B at the rail in both
module slewlab_maj3_2 (A, B, C, X);
  output X;
  input A, B, C;
  assign X = (A & B) | (C & (A | B));
endmodule
