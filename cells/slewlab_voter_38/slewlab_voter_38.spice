* slewlab_voter_38: TMR voter X = MAJ(A, B, C) driving 500 fF through 3 inverters,
* sized by logical effort (src/slewlab/labs/sizing.py, `slewlab lab-report lab4_voter`):
* F = 326.8, N* = 4.18, N = 4, f = 4.25; stage sizes (x unit inverter) 2, 9, 38.
* Stage 1 is the mirror stage of slewlab_maj3_1 (output v1); fingers: n <= 1.08, p <= 2.16 um.
.subckt slewlab_voter_38 A B C VGND VNB VPB VPWR X
XMNA1 v1 A ns VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNB1 ns B VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNC v1 C nc VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNA2 nc A VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNB2 nc B VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPA1 v1 A ps VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPB1 ps B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPC v1 C pc VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPA2 pc A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPB2 pc B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMN2_0 v2 v1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP2_0 v2 v1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN3_0 v3 v2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP3_0 v3 v2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN3_1 v3 v2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP3_1 v3 v2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN3_2 v3 v2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP3_2 v3 v2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN3_3 v3 v2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP3_3 v3 v2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN3_4 v3 v2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP3_4 v3 v2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMN4_0 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_0 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_1 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_1 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_2 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_2 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_3 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_3 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_4 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_4 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_5 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_5 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_6 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_6 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_7 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_7 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_8 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_8 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_9 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_9 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_10 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_10 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_11 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_11 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_12 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_12 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_13 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_13 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_14 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_14 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_15 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_15 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_16 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_16 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_17 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_17 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN4_18 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP4_18 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
.ends
