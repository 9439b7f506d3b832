* slewlab_tielo: constant 0. The p device holds the n gate high; the n device holds LO low.
.subckt slewlab_tielo VGND VNB VPB VPWR LO
XMN LO hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP hi LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
