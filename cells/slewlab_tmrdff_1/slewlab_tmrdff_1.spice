* slewlab_tmrdff_1: voted flip-flop (lab 6): three slewlab_dicedff_1 on one D and one CLK, their
* outputs voted by the lab 3 majority gate slewlab_maj3_1. Hierarchical: the sub-cells'
* schematics are in their own folders (cells/slewlab_dicedff_1, cells/slewlab_maj3_1).
* STAND-IN (blockwide): one slewlab_dff_1 with fill and its own taps (assembly.toml), no
* VPB/VNB ports: the bodies on the rails.
.subckt slewlab_tmrdff_1 CLK D VGND VPWR Q
XF CLK D VGND VGND VPWR VPWR Q slewlab_dff_1
.ends
