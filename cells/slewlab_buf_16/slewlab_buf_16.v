// slewlab_buf_16: X = A
module slewlab_buf_16 (A, X);
  output X;
  input A;
  assign X = A;
endmodule
