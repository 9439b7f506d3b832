* slewlab_dff_1: positive-edge D flip-flop, assembled (assembly.toml) from library cells:
* slewlab_inv_1 (CLK -> ckb), a master slewlab_dlat_1 (GATE = ckb: transparent while CLK = 0,
* D -> mq) and a slave slewlab_dlat_1 (GATE = CLK: transparent while CLK = 1, mq -> Q).
* Exactly those devices, flat: the clock inverter XC*, the master's XM* and the slave's XS*
* (each latch's own nets prefixed m / s). Storage: master M1 (= !D), M2 (= D); slave S1 (= !D),
* S2 (= D); Q is buffered from S1 inside the slave. All devices 1x (n 0.54 / p 1.08).
.subckt slewlab_dff_1 CLK D VGND VNB VPB VPWR Q
XCN ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XCP ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMMNG mgn ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMPG mgn ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMMNId mi_n D VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMNIc M1 ckb mi_n VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMPId mi_p D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMMPIc M1 mgn mi_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMMNF M2 M1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMPF M2 M1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMMNBd mb_n M2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMNBc M1 mgn mb_n VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMPBd mb_p M2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMMPBc M1 ckb mb_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMMNO mq M1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMPO mq M1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSMNG sgn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMPG sgn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSMNId si_n mq VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMNIc S1 CLK si_n VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMPId si_p mq VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSMPIc S1 sgn si_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSMNF S2 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMPF S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSMNBd sb_n S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMNBc S1 sgn sb_n VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMPBd sb_p S2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSMPBc S1 CLK sb_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSMNO Q S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMPO Q S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
