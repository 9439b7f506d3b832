// slewlab_voter_38: TMR voter X = MAJ(A, B, C), mirror stage and a 3-inverter chain sized for 500 fF
module slewlab_voter_38 (A, B, C, X);
  output X;
  input A, B, C;
  assign X = (A & B) | (C & (A | B));
endmodule
