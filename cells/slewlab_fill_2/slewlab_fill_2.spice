* slewlab_fill_2: filler, 2 site(s), rails and nwell only
.subckt slewlab_fill_2 VGND VNB VPB VPWR
.ends
