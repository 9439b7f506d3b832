// slewlab_nor2_2: Y = !(A | B); A is the input next to the output (inner), B next to VPWR
module slewlab_nor2_2 (A, B, Y);
  output Y;
  input A, B;
  assign Y = ~(A | B);
endmodule
