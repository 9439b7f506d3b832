* slewlab_maj3_1: 3-input majority X = A.B + C.(A + B), a mirror stage and an output inverter.
* Mirror stage (inverting, output xb): the n and p networks have the same shape,
*   series branch  xb - A - (ns|ps) - B - rail     (A next to xb, B next to the rail)
*   carry branch   xb - C - (nc|pc) - (A || B) - rail (C next to xb, A and B at the rail)
* C is the only input with one device per network; placing it next to xb leaves two
* drains on xb per network (A's and C's) instead of three. Every mirror device is the
* unit size (n 0.54, p 1.08): two in series give half the unit inverter's drive, so the
* stage's input A carries 2x the unit inverter's input capacitance (logical effort 4).
* Output inverter: 1x (n 0.54 / p 1.08), stage effort about 2 from the mirror stage.
.subckt slewlab_maj3_1 A B C VGND VNB VPB VPWR X
XMNA1 xb A ns VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNB1 ns B VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNC xb C nc VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNA2 nc A VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNB2 nc B VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPA1 xb A ps VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPB1 ps B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPC xb C pc VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPA2 pc A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPB2 pc B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNX X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPX X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
