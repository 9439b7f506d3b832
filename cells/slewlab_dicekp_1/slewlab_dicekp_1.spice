* slewlab_dicekp_1: the keepers of one DICE storage node X (slewlab_dicelat_1), a part of its
* assembly, not a library cell (paths.PARTS): pulled up by a pfet gated from the node before
* it (P), down by an nfet gated from the node after it (N).
.subckt slewlab_dicekp_1 N P VGND VNB VPB VPWR X
XMPK X P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNK X N VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
.ends
