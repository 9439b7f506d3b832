* slewlab_dicewr_1: the writer of one DICE storage node (slewlab_dicelat_1), a part of its
* assembly, not a library cell (paths.PARTS): a clocked inverter X = !W while GATE = 1
* (GN = !GATE), n 2x so that it overpowers the node's 1x keepers.
.subckt slewlab_dicewr_1 W GATE GN VGND VNB VPB VPWR X
XMNWd w_n W VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNWc X GATE w_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPWd w_p W VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPWc X GN w_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
