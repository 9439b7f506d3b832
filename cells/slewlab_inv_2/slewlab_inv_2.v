// slewlab_inv_2: Y = !A
module slewlab_inv_2 (A, Y);
  output Y;
  input A;
  assign Y = ~A;
endmodule
