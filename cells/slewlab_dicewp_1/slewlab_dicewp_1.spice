* slewlab_dicewp_1: the p half of one DICE storage node X (slewlab_dicelat_1), a part of its
* assembly, not a library cell (paths.PARTS): the p side of the node's clocked-inverter writer
* (X pulled up while W = 0 and GN = 0) and the node's keeper pfet, gated from the node before
* it (P). One p diffusion, X's drains shared.
.subckt slewlab_dicewp_1 W GN P VGND VNB VPB VPWR X
XMPWd w_p W VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPWc X GN w_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPK X P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
