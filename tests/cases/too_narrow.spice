* a 0.20 um finger leaves no room for a licon with its enclosure
.subckt too_narrow A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.2 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
