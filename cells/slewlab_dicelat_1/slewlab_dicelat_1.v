// slewlab_dicelat_1: DICE D latch, transparent while GATE = 1 (same function as slewlab_dlat_1)
module slewlab_dicelat_1 (D, GATE, Q);
  output Q;
  input D, GATE;
  reg Q;
  always @(D or GATE)
    if (GATE) Q = D;
endmodule
