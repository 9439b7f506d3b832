// slewlab_dicedff_1: positive-edge D flip-flop of two DICE latches
module slewlab_dicedff_1 (CLK, D, Q);
  output Q;
  input CLK, D;
  reg Q;
  always @(posedge CLK)
    Q <= D;
endmodule
