* slewlab_dicelat_1: DICE latch, transparent while GATE = 1 (lab 5). Calin, Nicolaidis and
* Velazco's dual-interlocked storage cell written through four access nfets.
* Storage: nodes X0 X1 X2 X3 (X0 = X2 = D, X1 = X3 = !D); node Xi is pulled up by a pfet gated
* from X(i-1) and down by an nfet gated from X(i+1), so one struck node cannot turn the others.
* GATE = 1 writes D into X0, X2 and db = !D into X1, X3 through nfets: the two nodes written to 0
* (strong through an nfet) turn on the pfets that finish the two written to 1. Q = !X1 = D.
.subckt slewlab_dicelat_1 D GATE VGND VNB VPB VPWR Q
XMND db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPD db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMA0 X0 GATE D VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMA1 X1 GATE db VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMA2 X2 GATE D VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMA3 X3 GATE db VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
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
