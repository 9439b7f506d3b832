* slewlab_inv_32: inverter, 32x drive (1x = n 0.54 / p 1.08 um), the last stage of lab 4's
* voter chain; the generator folds it into wide fingers
.subckt slewlab_inv_32 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=17.28 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=34.56 l=0.15
.ends
