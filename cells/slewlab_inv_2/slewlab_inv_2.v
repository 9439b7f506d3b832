// slewlab_inv_2: Y = !A
module slewlab_inv_2 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
endmodule
