// slewlab_buf_1: X = A
module slewlab_buf_1 (A, X);
  output X;
  input A;
  assign X = A;
endmodule
