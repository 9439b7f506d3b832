* Generator benchmark: master-slave D flip-flop of two DICE latches with transmission-gate
* access, 40 transistors. The master is open while CLK is low, the slave while it is high.
.subckt dff40 CLK D Q VGND VNB VPB VPWR
* clock and data inverters
XNC ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XPC ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XND db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XPD db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XNE dbb db VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XPE dbb db VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* master DICE m1..m4
XMP1 m1 m4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMN1 m1 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP2 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMN2 m2 m3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP3 m3 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMN3 m3 m4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP4 m4 m3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMN4 m4 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
* master access (open while CLK low): m1, m3 <- D ; m2, m4 <- db
XMA1 m1 ckb dbb VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMB1 m1 CLK dbb VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMA3 m3 ckb dbb VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMB3 m3 CLK dbb VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMA2 m2 ckb db VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMB2 m2 CLK db VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMA4 m4 ckb db VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMB4 m4 CLK db VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* slave DICE s1..s4
XSP1 s1 s4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSN1 s1 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSP2 s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSN2 s2 s3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSP3 s3 s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSN3 s3 s4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSP4 s4 s3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSN4 s4 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
* slave access (open while CLK high): s1, s3 <- m1 ; s2, s4 <- m2
XSA1 s1 CLK m1 VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSB1 s1 ckb m1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSA3 s3 CLK m3 VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSB3 s3 ckb m3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSA2 s2 CLK m2 VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSB2 s2 ckb m2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSA4 s4 CLK m4 VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSB4 s4 ckb m4 VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* output
XNQ Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XPQ Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
