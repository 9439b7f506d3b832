* slewlab_nand2_1: 2-input NAND, 1x: series n 2x the inverter's, parallel p equal to it
.subckt slewlab_nand2_1 A B VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
