// slewlab_tmrdff_1: voted positive-edge D flip-flop (three DICE flip-flops and a majority gate);
// functionally one flip-flop
module slewlab_tmrdff_1 (CLK, D, Q);
  output Q;
  input CLK, D;
  reg Q;
  always @(posedge CLK)
    Q <= D;
endmodule
