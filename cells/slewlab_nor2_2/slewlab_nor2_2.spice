* slewlab_nor2_2: 2-input NOR, 2x: parallel n equal to the inverter's, series p 2x it
.subckt slewlab_nor2_2 A B VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPA Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=4.32 l=0.15
XMPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.32 l=0.15
.ends
