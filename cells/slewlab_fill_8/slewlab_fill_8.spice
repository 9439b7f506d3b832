* slewlab_fill_8: filler, 8 site(s), rails and nwell only
.subckt slewlab_fill_8 VGND VNB VPB VPWR
.ends
