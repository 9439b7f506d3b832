* slewlab_fill_4: filler, 4 site(s), rails and nwell only
.subckt slewlab_fill_4 VGND VNB VPB VPWR
.ends
