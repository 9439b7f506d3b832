* slewlab_dicenode_1: one storage node of the DICE latch slewlab_dicelat_1, a part of its
* assembly (cells/slewlab_dicelat_1/assembly.toml), not a library cell (paths.PARTS).
* Node X is pulled up by a pfet gated from the node before it (P), pulled down by an nfet
* gated from the node after it (N), and written from D through an nfet while GATE = 1.
* Four copies make the latch's core; each node's drains sit in a cell of their own.
.subckt slewlab_dicenode_1 D GATE N P VGND VNB VPB VPWR X
XMPK X P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XMNK X N VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XMA X GATE D VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
.ends
