* slewlab_tiehi: constant 1. The n device holds the p gate low; the p device holds HI high.
.subckt slewlab_tiehi VGND VNB VPB VPWR HI
XMN lo HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP HI lo VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
