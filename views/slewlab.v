// slewlab: functional Verilog models of every cell (no specify blocks, no power pins).
// Generated from cells/*/*.v by `slewlab views`; do not edit.

// slewlab_buf_1: X = A
module slewlab_buf_1 (A, X);
  output X;
  input A;
  assign X = A;
endmodule

// slewlab_buf_16: X = A
module slewlab_buf_16 (A, X);
  output X;
  input A;
  assign X = A;
endmodule

// slewlab_buf_2: X = A
module slewlab_buf_2 (A, X);
  output X;
  input A;
  assign X = A;
endmodule

// slewlab_buf_4: X = A
module slewlab_buf_4 (A, X);
  output X;
  input A;
  assign X = A;
endmodule

// slewlab_buf_8: X = A
module slewlab_buf_8 (A, X);
  output X;
  input A;
  assign X = A;
endmodule

// slewlab_dff_1: positive-edge D flip-flop
module slewlab_dff_1 (CLK, D, Q);
  output Q;
  input CLK, D;
  reg Q;
  always @(posedge CLK)
    Q <= D;
endmodule

// slewlab_dicedff_1: positive-edge D flip-flop of two DICE latches
module slewlab_dicedff_1 (CLK, D, Q);
  output Q;
  input CLK, D;
  reg Q;
  always @(posedge CLK)
    Q <= D;
endmodule

// slewlab_dicelat_1: DICE D latch, transparent while GATE = 1 (same function as slewlab_dlat_1)
module slewlab_dicelat_1 (D, GATE, Q);
  output Q;
  input D, GATE;
  reg Q;
  always @(D or GATE)
    if (GATE) Q = D;
endmodule

// slewlab_dlat_1: D latch, transparent while GATE = 1
module slewlab_dlat_1 (D, GATE, Q);
  output Q;
  input D, GATE;
  reg Q;
  always @(D or GATE)
    if (GATE) Q = D;
endmodule

// slewlab_fill_1: filler, no logic
module slewlab_fill_1 ();
endmodule

// slewlab_fill_2: filler, no logic
module slewlab_fill_2 ();
endmodule

// slewlab_fill_4: filler, no logic
module slewlab_fill_4 ();
endmodule

// slewlab_fill_8: filler, no logic
module slewlab_fill_8 ();
endmodule

// slewlab_inv_1: Y = !A
module slewlab_inv_1 (A, Y);
  output Y;
  input A;
  assign Y = ~A;
endmodule

// slewlab_inv_16: Y = !A
module slewlab_inv_16 (A, Y);
  output Y;
  input A;
  assign Y = ~A;
endmodule

// slewlab_inv_2: Y = !A
module slewlab_inv_2 (A, Y);
  output Y;
  input A;
  assign Y = ~A;
endmodule

// slewlab_inv_32: Y = !A
module slewlab_inv_32 (A, Y);
  output Y;
  input A;
  assign Y = ~A;
endmodule

// slewlab_inv_4: Y = !A
module slewlab_inv_4 (A, Y);
  output Y;
  input A;
  assign Y = ~A;
endmodule

// slewlab_inv_8: Y = !A
module slewlab_inv_8 (A, Y);
  output Y;
  input A;
  assign Y = ~A;
endmodule

// slewlab_maj3_1: X = MAJ(A, B, C), mirror stage + output inverter. Stack positions: C next to the
// mirror output, A next to it in the series branch and at the rail in the carry branch,
// B at the rail in both
module slewlab_maj3_1 (A, B, C, X);
  output X;
  input A, B, C;
  assign X = (A & B) | (C & (A | B));
endmodule

// slewlab_maj3_2: X = MAJ(A, B, C), mirror stage + output inverter. Stack positions: C next to the
// mirror output, A next to it in the series branch and at the rail in the carry branch,
// B at the rail in both
module slewlab_maj3_2 (A, B, C, X);
  output X;
  input A, B, C;
  assign X = (A & B) | (C & (A | B));
endmodule

// slewlab_nand2_1: Y = !(A & B); A is the input next to the output (inner), B next to VGND
module slewlab_nand2_1 (A, B, Y);
  output Y;
  input A, B;
  assign Y = ~(A & B);
endmodule

// slewlab_nand2_2: Y = !(A & B); A is the input next to the output (inner), B next to VGND
module slewlab_nand2_2 (A, B, Y);
  output Y;
  input A, B;
  assign Y = ~(A & B);
endmodule

// slewlab_nor2_1: Y = !(A | B); A is the input next to the output (inner), B next to VPWR
module slewlab_nor2_1 (A, B, Y);
  output Y;
  input A, B;
  assign Y = ~(A | B);
endmodule

// slewlab_nor2_2: Y = !(A | B); A is the input next to the output (inner), B next to VPWR
module slewlab_nor2_2 (A, B, Y);
  output Y;
  input A, B;
  assign Y = ~(A | B);
endmodule

// slewlab_tap: well tap, no logic
module slewlab_tap ();
endmodule

// slewlab_tiehi: HI = 1
module slewlab_tiehi (HI);
  output HI;
  assign HI = 1'b1;
endmodule

// slewlab_tielo: LO = 0
module slewlab_tielo (LO);
  output LO;
  assign LO = 1'b0;
endmodule

// slewlab_tmrdff_1: voted positive-edge D flip-flop (three DICE flip-flops and a majority gate);
// functionally one flip-flop
module slewlab_tmrdff_1 (CLK, D, Q);
  output Q;
  input CLK, D;
  reg Q;
  always @(posedge CLK)
    Q <= D;
endmodule

// slewlab_voter_38: TMR voter X = MAJ(A, B, C), mirror stage and a 3-inverter chain sized for 500 fF
module slewlab_voter_38 (A, B, C, X);
  output X;
  input A, B, C;
  assign X = (A & B) | (C & (A | B));
endmodule
