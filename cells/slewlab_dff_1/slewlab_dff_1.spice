* slewlab_dff_1: positive-edge D flip-flop (master transparent while CLK = 0, slave while
* CLK = 1), clocked-inverter latches as slewlab_dlat_1. Master M1 (= !D) / M2, slave S1 / S2;
* Q buffered from S1. Clock: CLK -> ckn -> ckp (the pin sees one inverter). All devices 1x.
.subckt slewlab_dff_1 CLK D VGND VNB VPB VPWR Q
XMNC1 ckn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPC1 ckn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNC2 ckp ckn VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPC2 ckp ckn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMId mi_n D VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNMIc M1 ckn mi_n VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPMId mi_p D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMIc M1 ckp mi_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMF M2 M1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPMF M2 M1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMBd mb_n M2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNMBc M1 ckp mb_n VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPMBd mb_p M2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMBc M1 ckn mb_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNSId si_n M2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNSIc S1 ckp si_n VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPSId si_p M2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSIc S1 ckn si_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNSF S2 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPSF S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNSBd sb_n S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNSBc S1 ckn sb_n VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPSBd sb_p S2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSBc S1 ckp sb_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNO Q S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPO Q S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
