* slewlab_dicedff_1: positive-edge flip-flop of two DICE latches (lab 6), assembled
* (assembly.toml) from the DICE latch's per-node parts: for every storage node its n half
* (slewlab_dicewn_1: writer n stack + keeper nfet) and its p half (slewlab_dicewp_1: writer p
* stack + keeper pfet), and slewlab_inv_1 for data, output and clock. Exactly those devices,
* flat. Master MX0..MX3 (lab 5's dicelat_1, open while CLK = 0: MX0 = MX2 = D, MX1 = MX3 = !D),
* slave SX0..SX3 (open while CLK = 1). Every slave node is written through its own clocked
* inverter from its own master node, SXi from MX(i+1) (SX0 = SX2 = D, SX1 = SX3 = !D), so a
* strike on one master node while the slave is open reaches one slave node only, which the
* slave's DICE shrugs off. Q is buffered from SX1 (Q = D).
* Clock: the master's p writers take CLK itself and its n writers ckbm; the slave's p writers
* take ckbs and its n writers ckps, one inverter later: the master's n side shuts as the
* slave's p side opens, one inverter delay after the edge. Three clock inverters (not one
* !CLK and one CLK for all sixteen writers): each clock wire then joins at most six pins of
* one latch, which the assembler places on one met1 track (a net over ten pins of both
* latches found none within the build's budget).
* Sizing as dicelat_1: writer stacks 2x n (1.08, to overpower the 1x keeper pfet), 1x p,
* keeper n 0.54, every pfet 1.08.
.subckt slewlab_dicedff_1 CLK D VGND VNB VPB VPWR Q
* clock: ckbm = !CLK gates the master's n writers (open while CLK = 0)
XMNCM ckbm CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPCM ckbm CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* clock: ckbs = !CLK gates the slave's p writers (open while CLK = 1)
XMNCS ckbs CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPCS ckbs CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* clock: ckps = CLK (one inverter later) gates the slave's n writers
XMNCP ckps ckbs VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPCP ckps ckbs VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* data: db = !D writes MX0 and MX2 (the writer inverts: MX0 = MX2 = D)
XMND db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPD db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* master MX0..MX3: node i written from db (i even) or D (i odd); writer n stack gated by ckbm, p stack by CLK; keeper p from MX(i-1), n from MX(i+1)
XMNMW0d mw0_n db VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMW0c MX0 ckbm mw0_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMK0 MX0 MX1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPMW0d mw0_p db VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMW0c MX0 CLK mw0_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMK0 MX0 MX3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMW1d mw1_n D VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMW1c MX1 ckbm mw1_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMK1 MX1 MX2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPMW1d mw1_p D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMW1c MX1 CLK mw1_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMK1 MX1 MX0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMW2d mw2_n db VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMW2c MX2 ckbm mw2_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMK2 MX2 MX3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPMW2d mw2_p db VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMW2c MX2 CLK mw2_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMK2 MX2 MX1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMW3d mw3_n D VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMW3c MX3 ckbm mw3_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMK3 MX3 MX0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPMW3d mw3_p D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMW3c MX3 CLK mw3_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMK3 MX3 MX2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* slave SX0..SX3: node i written from its own master node MX(i+1); writer n stack gated by ckps, p stack by ckbs; keeper p from SX(i-1), n from SX(i+1)
XMNSW0d sw0_n MX1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSW0c SX0 ckps sw0_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSK0 SX0 SX1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPSW0d sw0_p MX1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSW0c SX0 ckbs sw0_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSK0 SX0 SX3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNSW1d sw1_n MX2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSW1c SX1 ckps sw1_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSK1 SX1 SX2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPSW1d sw1_p MX2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSW1c SX1 ckbs sw1_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSK1 SX1 SX0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNSW2d sw2_n MX3 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSW2c SX2 ckps sw2_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSK2 SX2 SX3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPSW2d sw2_p MX3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSW2c SX2 ckbs sw2_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSK2 SX2 SX1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNSW3d sw3_n MX0 VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSW3c SX3 ckps sw3_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSK3 SX3 SX0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPSW3d sw3_p MX0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSW3c SX3 ckbs sw3_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSK3 SX3 SX2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* output: Q = !SX1 = D
XMNO Q SX1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPO Q SX1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
