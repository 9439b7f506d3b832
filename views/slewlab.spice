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
.subckt slewlab_tiehi HI VGND VNB VPB VPWR
XMN lo HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP HI lo VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends

* slewlab_tielo: constant 0. The p device holds the n gate high; the n device holds LO low.
.subckt slewlab_tielo LO VGND VNB VPB VPWR
XMN LO hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMP hi LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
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
