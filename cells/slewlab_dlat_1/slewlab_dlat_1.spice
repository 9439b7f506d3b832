* slewlab_dlat_1: level-sensitive D latch, transparent while GATE = 1 (the baseline of lab 5).
* Storage: M (= !D) and S (= D), a clocked-inverter loop; Q buffered from M so that the load
* does not touch the loop. All devices 1x (n 0.54 / p 1.08).
.subckt slewlab_dlat_1 D GATE VGND VNB VPB VPWR Q
XMNG gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPG gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNId i_n D VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNIc M GATE i_n VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPId i_p D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPIc M gn i_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNF S M VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPF S M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNBd b_n S VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNBc M gn b_n VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPBd b_p S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPBc M GATE b_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNO Q M VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPO Q M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
