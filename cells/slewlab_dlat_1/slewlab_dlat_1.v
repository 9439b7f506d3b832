// slewlab_dlat_1: D latch, transparent while GATE = 1
module slewlab_dlat_1 (D, GATE, Q);
  output Q;
  input D, GATE;
  reg Q;
  always @(D or GATE)
    if (GATE) Q = D;
endmodule
