* slewlab_inv_4: inverter, 4x drive (1x = n 0.54 / p 1.08 um)
.subckt slewlab_inv_4 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.16 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.32 l=0.15
.ends
