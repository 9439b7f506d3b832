// slewlab_dff_1: positive-edge D flip-flop
module slewlab_dff_1 (CLK, D, Q);
  output Q;
  input CLK, D;
  reg Q;
  always @(posedge CLK)
    Q <= D;
endmodule
