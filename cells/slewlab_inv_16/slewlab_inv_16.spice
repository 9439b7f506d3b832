* slewlab_inv_16: inverter, 16x drive (1x = n 0.54 / p 1.08 um): the tall template's
* reason, wide fingers (6 fingers of n 1.44 / p 2.88)
.subckt slewlab_inv_16 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=8.64 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=17.28 l=0.15
.ends
