// slewlab_buf_16: X = A
module slewlab_buf_16 (X, A);
  output X;
  input A;
  assign X = A;
endmodule
