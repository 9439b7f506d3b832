// slewlab_buf_4: X = A
module slewlab_buf_4 (A, X);
  output X;
  input A;
  assign X = A;
endmodule
