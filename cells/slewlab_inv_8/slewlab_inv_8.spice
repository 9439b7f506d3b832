* slewlab_inv_8: inverter, 8x drive (1x = n 0.54 / p 1.08 um)
.subckt slewlab_inv_8 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=4.32 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=8.64 l=0.15
.ends
