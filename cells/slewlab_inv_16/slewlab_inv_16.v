// slewlab_inv_16: Y = !A
module slewlab_inv_16 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
endmodule
