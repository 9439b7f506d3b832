* slewlab: the hand schematics of every cell as one library netlist (for LVS).
* Generated from cells/*/*.spice by `slewlab views`; do not edit.
* Devices: sky130_fd_pr (include the kit's models or its netgen setup).

* slewlab_buf_1: buffer, 1x inverter driving a 1x inverter (stage effort <= 4)
.subckt slewlab_buf_1 A VGND VNB VPB VPWR X
XMN1 An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP1 An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMN2 X An VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP2 X An VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends

* slewlab_buf_16: buffer, 4x inverter driving a 16x inverter (stage effort <= 4)
.subckt slewlab_buf_16 A VGND VNB VPB VPWR X
XMN1 An A VGND VNB sky130_fd_pr__nfet_01v8 w=2.16 l=0.15
XMP1 An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.32 l=0.15
XMN2 X An VGND VNB sky130_fd_pr__nfet_01v8 w=8.64 l=0.15
XMP2 X An VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=17.28 l=0.15
.ends

* slewlab_buf_2: buffer, 1x inverter driving a 2x inverter (stage effort <= 4)
.subckt slewlab_buf_2 A VGND VNB VPB VPWR X
XMN1 An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP1 An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMN2 X An VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP2 X An VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
.ends

* slewlab_buf_4: buffer, 1x inverter driving a 4x inverter (stage effort <= 4)
.subckt slewlab_buf_4 A VGND VNB VPB VPWR X
XMN1 An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP1 An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMN2 X An VGND VNB sky130_fd_pr__nfet_01v8 w=2.16 l=0.15
XMP2 X An VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.32 l=0.15
.ends

* slewlab_buf_8: buffer, 2x inverter driving a 8x inverter (stage effort <= 4)
.subckt slewlab_buf_8 A VGND VNB VPB VPWR X
XMN1 An A VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP1 An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMN2 X An VGND VNB sky130_fd_pr__nfet_01v8 w=4.32 l=0.15
XMP2 X An VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=8.64 l=0.15
.ends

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
* Self-tapped (slewlab/paths.py SELF_TAPPED): two slewlab_tap cells inside the layout join the
* nwell to VPWR and the substrate to VGND, so the bodies are VPWR and VGND and the cell has
* no VPB/VNB port.
.subckt slewlab_dicedff_1 CLK D VGND VPWR Q
* clock: ckbm = !CLK gates the master's n writers (open while CLK = 0)
XMNCM ckbm CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPCM ckbm CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* clock: ckbs = !CLK gates the slave's p writers (open while CLK = 1)
XMNCS ckbs CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPCS ckbs CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* clock: ckps = CLK (one inverter later) gates the slave's n writers
XMNCP ckps ckbs VGND VGND sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPCP ckps ckbs VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* data: db = !D writes MX0 and MX2 (the writer inverts: MX0 = MX2 = D)
XMND db D VGND VGND sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPD db D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* master MX0..MX3: node i written from db (i even) or D (i odd); writer n stack gated by ckbm, p stack by CLK; keeper p from MX(i-1), n from MX(i+1)
XMNMW0d mw0_n db VGND VGND sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMW0c MX0 ckbm mw0_n VGND sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMK0 MX0 MX1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPMW0d mw0_p db VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMW0c MX0 CLK mw0_p VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMK0 MX0 MX3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMW1d mw1_n D VGND VGND sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMW1c MX1 ckbm mw1_n VGND sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMK1 MX1 MX2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPMW1d mw1_p D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMW1c MX1 CLK mw1_p VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMK1 MX1 MX0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMW2d mw2_n db VGND VGND sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMW2c MX2 ckbm mw2_n VGND sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMK2 MX2 MX3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPMW2d mw2_p db VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMW2c MX2 CLK mw2_p VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMK2 MX2 MX1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNMW3d mw3_n D VGND VGND sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMW3c MX3 ckbm mw3_n VGND sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNMK3 MX3 MX0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPMW3d mw3_p D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMW3c MX3 CLK mw3_p VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPMK3 MX3 MX2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* slave SX0..SX3: node i written from its own master node MX(i+1); writer n stack gated by ckps, p stack by ckbs; keeper p from SX(i-1), n from SX(i+1)
XMNSW0d sw0_n MX1 VGND VGND sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSW0c SX0 ckps sw0_n VGND sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSK0 SX0 SX1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPSW0d sw0_p MX1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSW0c SX0 ckbs sw0_p VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSK0 SX0 SX3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNSW1d sw1_n MX2 VGND VGND sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSW1c SX1 ckps sw1_n VGND sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSK1 SX1 SX2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPSW1d sw1_p MX2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSW1c SX1 ckbs sw1_p VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSK1 SX1 SX0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNSW2d sw2_n MX3 VGND VGND sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSW2c SX2 ckps sw2_n VGND sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSK2 SX2 SX3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPSW2d sw2_p MX3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSW2c SX2 ckbs sw2_p VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSK2 SX2 SX1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNSW3d sw3_n MX0 VGND VGND sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSW3c SX3 ckps sw3_n VGND sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNSK3 SX3 SX0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPSW3d sw3_p MX0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSW3c SX3 ckbs sw3_p VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPSK3 SX3 SX2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
* output: Q = !SX1 = D
XMNO Q SX1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPO Q SX1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends

* slewlab_dicelat_1: DICE latch, transparent while GATE = 1 (lab 5).
* Storage: a dual-interlocked cell, nodes X0 X1 X2 X3 (X0 = X2 = D, X1 = X3 = !D); node Xi is
* pulled up by a pfet gated from X(i-1) and down by an nfet gated from X(i+1). Each node has its
* own clocked-inverter writer (n 2x so that it overpowers the 1x core pfet): X1, X3 from D,
* X0, X2 from db = !D. Q is buffered from X1. Two clock inverters (32 transistors): gn0 for the
* writers of X0, X2 and gn1 for those of X1, X3, each beside its two writers in the assembled
* layout (assembly.toml; one gn across the whole row finds no met1 track).
.subckt slewlab_dicelat_1 D GATE VGND VNB VPB VPWR Q
XMNG0 gn0 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPG0 gn0 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNG1 gn1 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPG1 gn1 GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMND db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPD db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNW0d w0_n db VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNW0c X0 GATE w0_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPW0d w0_p db VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPW0c X0 gn0 w0_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNW1d w1_n D VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNW1c X1 GATE w1_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPW1d w1_p D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPW1c X1 gn1 w1_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNW2d w2_n db VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNW2c X2 GATE w2_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPW2d w2_p db VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPW2c X2 gn0 w2_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNW3d w3_n D VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNW3c X3 GATE w3_n VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPW3d w3_p D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPW3c X3 gn1 w3_p VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPK0 X0 X3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNK0 X0 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPK1 X1 X0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNK1 X1 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPK2 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNK2 X2 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPK3 X3 X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNK3 X3 X0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNO Q X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPO Q X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends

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

* slewlab_fill_1: filler, 1 site(s), rails and nwell only
.subckt slewlab_fill_1 VGND VNB VPB VPWR
.ends

* slewlab_fill_2: filler, 2 site(s), rails and nwell only
.subckt slewlab_fill_2 VGND VNB VPB VPWR
.ends

* slewlab_fill_4: filler, 4 site(s), rails and nwell only
.subckt slewlab_fill_4 VGND VNB VPB VPWR
.ends

* slewlab_fill_8: filler, 8 site(s), rails and nwell only
.subckt slewlab_fill_8 VGND VNB VPB VPWR
.ends

* slewlab_inv_1: inverter, 1x drive (1x = n 0.54 / p 1.08 um)
.subckt slewlab_inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends

* slewlab_inv_16: inverter, 16x drive (1x = n 0.54 / p 1.08 um): the tall template's
* reason, wide fingers (6 fingers of n 1.44 / p 2.88)
.subckt slewlab_inv_16 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=8.64 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=17.28 l=0.15
.ends

* slewlab_inv_2: inverter, 2x drive (1x = n 0.54 / p 1.08 um)
.subckt slewlab_inv_2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
.ends

* slewlab_inv_32: inverter, 32x drive (1x = n 0.54 / p 1.08 um), the last stage of lab 4's
* voter chain; the generator folds it into wide fingers
.subckt slewlab_inv_32 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=17.28 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=34.56 l=0.15
.ends

* slewlab_inv_4: inverter, 4x drive (1x = n 0.54 / p 1.08 um)
.subckt slewlab_inv_4 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.16 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.32 l=0.15
.ends

* slewlab_inv_8: inverter, 8x drive (1x = n 0.54 / p 1.08 um)
.subckt slewlab_inv_8 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=4.32 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=8.64 l=0.15
.ends

* slewlab_maj3_1: 3-input majority X = A.B + C.(A + B), a mirror stage and an output inverter.
* Mirror stage (inverting, output xb): the n and p networks have the same shape,
*   series branch  xb - A - (ns|ps) - B - rail     (A next to xb, B next to the rail)
*   carry branch   xb - C - (nc|pc) - (A || B) - rail (C next to xb, A and B at the rail)
* C is the only input with one device per network; placing it next to xb leaves two
* drains on xb per network (A's and C's) instead of three. Every mirror device is the
* unit size (n 0.54, p 1.08): two in series give half the unit inverter's drive, so the
* stage's input A carries 2x the unit inverter's input capacitance (logical effort 4).
* Output inverter: 1x (n 0.54 / p 1.08), stage effort about 2 from the mirror stage.
.subckt slewlab_maj3_1 A B C VGND VNB VPB VPWR X
XMNA1 xb A ns VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNB1 ns B VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNC xb C nc VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNA2 nc A VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNB2 nc B VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPA1 xb A ps VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPB1 ps B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPC xb C pc VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPA2 pc A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPB2 pc B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNX X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPX X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends

* slewlab_maj3_2: 3-input majority X = A.B + C.(A + B), a mirror stage and an output inverter.
* Mirror stage (inverting, output xb): the n and p networks have the same shape,
*   series branch  xb - A - (ns|ps) - B - rail     (A next to xb, B next to the rail)
*   carry branch   xb - C - (nc|pc) - (A || B) - rail (C next to xb, A and B at the rail)
* C is the only input with one device per network; placing it next to xb leaves two
* drains on xb per network (A's and C's) instead of three. Every mirror device is the
* unit size (n 0.54, p 1.08): two in series give half the unit inverter's drive, so the
* stage's input A carries 2x the unit inverter's input capacitance (logical effort 4).
* Output inverter: 2x (n 1.08 / p 2.16): the same input capacitance, twice the drive.
.subckt slewlab_maj3_2 A B C VGND VNB VPB VPWR X
XMNA1 xb A ns VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNB1 ns B VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNC xb C nc VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNA2 nc A VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNB2 nc B VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPA1 xb A ps VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPB1 ps B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPC xb C pc VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPA2 pc A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPB2 pc B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNX X xb VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPX X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
.ends

* slewlab_nand2_1: 2-input NAND, 1x: series n 2x the inverter's, parallel p equal to it
.subckt slewlab_nand2_1 A B VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends

* slewlab_nand2_2: 2-input NAND, 2x: series n 2x the inverter's, parallel p equal to it
.subckt slewlab_nand2_2 A B VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=2.16 l=0.15
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=2.16 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
.ends

* slewlab_nor2_1: 2-input NOR, 1x: parallel n equal to the inverter's, series p 2x it
.subckt slewlab_nor2_1 A B VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMPA Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
XMPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.16 l=0.15
.ends

* slewlab_nor2_2: 2-input NOR, 2x: parallel n equal to the inverter's, series p 2x it
.subckt slewlab_nor2_2 A B VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XMPA Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=4.32 l=0.15
XMPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.32 l=0.15
.ends

* slewlab_tap: well and substrate tap, no devices. VPB joins VPWR and VNB joins VGND
* through the tap diffusion only.
.subckt slewlab_tap VGND VNB VPB VPWR
.ends

* slewlab_tiehi: constant 1. The n device holds the p gate low; the p device holds HI high.
.subckt slewlab_tiehi VGND VNB VPB VPWR HI
XMN lo HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP HI lo VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends

* slewlab_tielo: constant 0. The p device holds the n gate high; the n device holds LO low.
.subckt slewlab_tielo VGND VNB VPB VPWR LO
XMN LO hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP hi LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends

* slewlab_tmrdff_1: voted flip-flop (lab 6): three slewlab_dicedff_1 on one D and one CLK, their
* outputs voted by the lab 3 majority gate slewlab_maj3_1. Hierarchical: the sub-cells'
* schematics are in their own folders (cells/slewlab_dicedff_1, cells/slewlab_maj3_1).
* Self-tapped (slewlab/paths.py SELF_TAPPED) through its copies' taps: the voter's bodies are
* VGND and VPWR, and the cell has no VPB/VNB port.
.subckt slewlab_tmrdff_1 CLK D VGND VPWR Q
XFA CLK D VGND VPWR qa slewlab_dicedff_1
XFB CLK D VGND VPWR qb slewlab_dicedff_1
XFC CLK D VGND VPWR qc slewlab_dicedff_1
XV qa qb qc VGND VGND VPWR VPWR Q slewlab_maj3_1
.ends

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
