// slewlab_inv_8: Y = !A
module slewlab_inv_8 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
endmodule
