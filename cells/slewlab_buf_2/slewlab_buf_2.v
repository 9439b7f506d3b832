// slewlab_buf_2: X = A
module slewlab_buf_2 (A, X);
  output X;
  input A;
  assign X = A;
endmodule
