* slewlab_inv_16: inverter, 16x drive (1x = n 0.54 / p 1.08 um), in 8 finger pairs of the widest
* even unit multiples the row fits: n 1.08 (<= 1.195) and p 2.16 (<= 2.185), one device a finger
.subckt slewlab_inv_16 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMN4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMN5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMN6 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMN7 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMP5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMP6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMP7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
.ends
