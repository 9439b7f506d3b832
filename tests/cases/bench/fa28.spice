* Generator benchmark: 28-transistor mirror full adder (Weste & Harris): a mirror carry
* gate, a mirror sum gate fed by the inverted carry, and two output inverters.
.subckt fa28 A B CI CO S VGND VNB VPB VPWR
* carry: COb = !(A.B + CI.(A+B))
XN1 cob A n1 VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XN3 cob CI n2 VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XP1 cob A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XP3 cob CI p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XP5 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* sum: Sb = !(A.B.CI + COb.(A+B+CI))
XN6 sb A n3 VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XN7 n3 B n4 VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XN8 n4 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XN9 sb cob n5 VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XN10 n5 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XN11 n5 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XN12 n5 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XP6 sb A p3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XP7 p3 B p4 VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XP8 p4 CI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XP9 sb cob p5 VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XP10 p5 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XP11 p5 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XP12 p5 CI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* outputs
XN13 CO cob VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XP13 CO cob VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XN14 S sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XP14 S sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
