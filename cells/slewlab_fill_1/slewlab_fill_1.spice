* slewlab_fill_1: filler, 1 site(s), rails and nwell only
.subckt slewlab_fill_1 VGND VNB VPB VPWR
.ends
