// slewlab_inv_4: Y = !A
module slewlab_inv_4 (A, Y);
  output Y;
  input A;
  assign Y = ~A;
endmodule
