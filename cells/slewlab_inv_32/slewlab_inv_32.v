// slewlab_inv_32: Y = !A
module slewlab_inv_32 (A, Y);
  output Y;
  input A;
  assign Y = ~A;
endmodule
