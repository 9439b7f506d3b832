// slewlab_buf_8: X = A
module slewlab_buf_8 (A, X);
  output X;
  input A;
  assign X = A;
endmodule
