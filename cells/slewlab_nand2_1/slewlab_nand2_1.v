// slewlab_nand2_1: Y = !(A & B); A is the input next to the output (inner), B next to VGND
module slewlab_nand2_1 (A, B, Y);
  output Y;
  input A, B;
  assign Y = ~(A & B);
endmodule
