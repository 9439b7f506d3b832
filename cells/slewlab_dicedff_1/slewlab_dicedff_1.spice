* slewlab_dicedff_1: positive-edge flip-flop of two DICE latches (lab 6), assembled
* (assembly.toml) from library cells: a master slewlab_dicelat_1 (GATE = ckb: transparent while
* CLK = 0, D -> mq), slewlab_inv_1 (CLK -> ckb) and a slave slewlab_dicelat_1 (GATE = CLK:
* transparent while CLK = 1, mq -> Q). Exactly those devices, flat: the clock inverter XC*, the
* master's XM* and the slave's XS* (each latch's own nets prefixed m / s). Storage: master
* MX0..MX3 (MX0 = MX2 = D), slave SX0..SX3 (SX0 = SX2 = D); the slave is written from the
* master's buffered output mq, so a strike on one master node reaches no slave node directly.
.subckt slewlab_dicedff_1 CLK D VGND VNB VPB VPWR Q
XCN ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XCP ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMMND mdb D VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMPD mdb D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMMA0 MX0 ckb D VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMA1 MX1 ckb mdb VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMA2 MX2 ckb D VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMA3 MX3 ckb mdb VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMPK0 MX0 MX3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMMNK0 MX0 MX1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMPK1 MX1 MX0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMMNK1 MX1 MX2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMPK2 MX2 MX1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMMNK2 MX2 MX3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMPK3 MX3 MX2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMMNK3 MX3 MX0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMNO mq MX1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMMPO mq MX1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSMND sdb mq VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMPD sdb mq VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSMA0 SX0 CLK mq VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMA1 SX1 CLK sdb VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMA2 SX2 CLK mq VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMA3 SX3 CLK sdb VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMPK0 SX0 SX3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSMNK0 SX0 SX1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMPK1 SX1 SX0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSMNK1 SX1 SX2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMPK2 SX2 SX1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSMNK2 SX2 SX3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMPK3 SX3 SX2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XSMNK3 SX3 SX0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMNO Q SX1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XSMPO Q SX1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
