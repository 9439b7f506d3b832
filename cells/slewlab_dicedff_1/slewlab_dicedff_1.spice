* slewlab_dicedff_1: positive-edge flip-flop of two DICE latches (lab 6). Master MX0..MX3
* (transparent while CLK = 0; MX0 = MX2 = D), slave SX0..SX3 (transparent while CLK = 1;
* SX0 = SX2 = D). Every slave node is written from its own master node (SXi from MX(i+1)),
* so a strike on one master node reaches one slave node only. Q buffered from SX1.
.subckt slewlab_dicedff_1 CLK D VGND VNB VPB VPWR Q
XMNC1 ckn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPC1 ckn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNC2 ckp ckn VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPC2 ckp ckn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMND db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPD db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMW0d mw0_n db VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMW0c MX0 ckn mw0_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPMW0d mw0_p db VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMW0c MX0 ckp mw0_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMW1d mw1_n D VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMW1c MX1 ckn mw1_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPMW1d mw1_p D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMW1c MX1 ckp mw1_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMW2d mw2_n db VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMW2c MX2 ckn mw2_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPMW2d mw2_p db VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMW2c MX2 ckp mw2_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMW3d mw3_n D VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMW3c MX3 ckn mw3_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPMW3d mw3_p D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMW3c MX3 ckp mw3_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMK0 MX0 MX3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMK0 MX0 MX1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPMK1 MX1 MX0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMK1 MX1 MX2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPMK2 MX2 MX1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMK2 MX2 MX3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPMK3 MX3 MX2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMK3 MX3 MX0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNSW0d sw0_n MX1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSW0c SX0 ckp sw0_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPSW0d sw0_p MX1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSW0c SX0 ckn sw0_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNSW1d sw1_n MX2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSW1c SX1 ckp sw1_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPSW1d sw1_p MX2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSW1c SX1 ckn sw1_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNSW2d sw2_n MX3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSW2c SX2 ckp sw2_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPSW2d sw2_p MX3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSW2c SX2 ckn sw2_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNSW3d sw3_n MX0 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSW3c SX3 ckp sw3_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPSW3d sw3_p MX0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSW3c SX3 ckn sw3_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSK0 SX0 SX3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNSK0 SX0 SX1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPSK1 SX1 SX0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNSK1 SX1 SX2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPSK2 SX2 SX1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNSK2 SX2 SX3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPSK3 SX3 SX2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNSK3 SX3 SX0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNO Q SX1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPO Q SX1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
