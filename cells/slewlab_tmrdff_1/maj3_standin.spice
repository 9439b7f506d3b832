* Stand-in for the lab 3 majority gate slewlab_maj3_1 (written on another branch), used by the
* upset benches only while cells/slewlab_maj3_1 does not exist: mirror MAJ3 (A.B + C.(A+B)),
* series devices 2x, and an output inverter. Delete it once slewlab_maj3_1 is merged.
.subckt slewlab_maj3_1 A B C VGND VNB VPB VPWR X
XMN1 yb A n1 VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMN3 yb C n2 VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP1 yb A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMP3 yb C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMP5 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN6 X yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP6 X yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
