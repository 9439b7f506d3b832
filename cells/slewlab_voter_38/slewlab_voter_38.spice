* slewlab_voter_38: TMR voter X = MAJ(A, B, C) driving 500 fF through 3 inverters,
* sized by logical effort (src/slewlab/labs/sizing.py, `slewlab lab-report lab4_voter`):
* F = 326.8, N* = 4.18, N = 4, f = 4.25; stage sizes (x unit inverter) 2, 9, 38.
* Stage 1 is the mirror stage of slewlab_maj3_1 (output v1).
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
XMN2 v2 v1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP2 v2 v1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN3 v3 v2 VGND VNB sky130_fd_pr__nfet_01v8 w=4.86 l=0.15
XMP3 v3 v2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=9.72 l=0.15
XMN4 X v3 VGND VNB sky130_fd_pr__nfet_01v8 w=20.52 l=0.15
XMP4 X v3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=41.04 l=0.15
.ends
