* slewlab_dicelat_1: DICE latch, transparent while GATE = 1 (lab 5).
* Storage: a dual-interlocked cell, nodes X0 X1 X2 X3 (X0 = X2 = D, X1 = X3 = !D); node Xi is
* pulled up by a pfet gated from X(i-1) and down by an nfet gated from X(i+1). Each node has its
* own clocked-inverter writer (n 2x so that it overpowers the 1x core pfet): X1, X3 from D,
* X0, X2 from db = !D. Q is buffered from X1. Two clock inverters (32 transistors): gn0 for the
* writers of X0, X2 and gn1 for those of X1, X3, each beside its two writers in the assembled
* layout (assembly.toml; one gn across the whole row finds no met1 track).
.subckt slewlab_dicelat_1 D GATE VGND VNB VPB VPWR Q
XMNG0 gn0 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPG0 gn0 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNG1 gn1 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPG1 gn1 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMND db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPD db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNW0d w0_n db VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNW0c X0 GATE w0_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPW0d w0_p db VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPW0c X0 gn0 w0_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNW1d w1_n D VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNW1c X1 GATE w1_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPW1d w1_p D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPW1c X1 gn1 w1_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNW2d w2_n db VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNW2c X2 GATE w2_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPW2d w2_p db VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPW2c X2 gn0 w2_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNW3d w3_n D VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNW3c X3 GATE w3_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPW3d w3_p D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPW3c X3 gn1 w3_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPK0 X0 X3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNK0 X0 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPK1 X1 X0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNK1 X1 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPK2 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNK2 X2 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPK3 X3 X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNK3 X3 X0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNO Q X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPO Q X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
