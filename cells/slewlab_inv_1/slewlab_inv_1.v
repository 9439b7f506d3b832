// slewlab_inv_1: Y = !A
module slewlab_inv_1 (A, Y);
  output Y;
  input A;
  assign Y = ~A;
endmodule
