* slewlab_dicewn_1: the n half of one DICE storage node X (slewlab_dicelat_1), a part of its
* assembly, not a library cell (paths.PARTS): the n side of the node's clocked-inverter writer
* (X pulled down while W = 1 and GATE = 1, n 2x so that it overpowers the 1x keeper pfet) and
* the node's keeper nfet, gated from the node after it (N). One n diffusion, X's drains shared.
.subckt slewlab_dicewn_1 W GATE N VGND VNB VPB VPWR X
XMNWd w_n W VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNWc X GATE w_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNK X N VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
.ends
