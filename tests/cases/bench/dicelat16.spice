* Generator benchmark: DICE latch with a clocked input, 16 transistors. Four storage
* nodes x1..x4, each pulled up by a pfet gated from the node before it and pulled down
* by an nfet gated from the node after it; GATE high writes D into x1, x3 and its
* complement into x2, x4 through nfets; Q is x1 buffered through an inverter of x2.
.subckt dicelat16 D GATE Q VGND VNB VPB VPWR
XP1 x1 x4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XN1 x1 x2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XP2 x2 x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XN2 x2 x3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XP3 x3 x2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XN3 x3 x4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XP4 x4 x3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XN4 x4 x1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XA1 x1 GATE D VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XA3 x3 GATE D VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XA2 x2 GATE db VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XA4 x4 GATE db VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XNI db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XPI db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XNO Q x2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XPO Q x2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
