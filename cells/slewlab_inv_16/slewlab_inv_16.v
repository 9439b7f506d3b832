// slewlab_inv_16: Y = !A
module slewlab_inv_16 (A, Y);
  output Y;
  input A;
  assign Y = ~A;
endmodule
