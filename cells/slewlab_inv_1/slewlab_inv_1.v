// slewlab_inv_1: Y = !A
module slewlab_inv_1 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
endmodule
