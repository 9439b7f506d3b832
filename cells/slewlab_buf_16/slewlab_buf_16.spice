* slewlab_buf_16: buffer, 4x inverter driving a 16x inverter (stage effort <= 4)
.subckt slewlab_buf_16 A VGND VNB VPB VPWR X
XMN1 An A VGND VNB sky130_fd_pr__nfet_01v8 w=2.16 l=0.15
XMP1 An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.32 l=0.15
XMN2 X An VGND VNB sky130_fd_pr__nfet_01v8 w=8.64 l=0.15
XMP2 X An VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=17.28 l=0.15
.ends
