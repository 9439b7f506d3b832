// slewlab_inv_8: Y = !A
module slewlab_inv_8 (A, Y);
  output Y;
  input A;
  assign Y = ~A;
endmodule
