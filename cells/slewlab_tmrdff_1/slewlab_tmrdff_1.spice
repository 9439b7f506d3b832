* slewlab_tmrdff_1: voted flip-flop (lab 6): three slewlab_dicedff_1 on one D and one CLK, their
* outputs voted by the lab 3 majority gate slewlab_maj3_1. Hierarchical: the sub-cells'
* schematics are in their own folders (cells/slewlab_dicedff_1, cells/slewlab_maj3_1).
.subckt slewlab_tmrdff_1 CLK D VGND VNB VPB VPWR Q
XFA CLK D VGND VNB VPB VPWR qa slewlab_dicedff_1
XFB CLK D VGND VNB VPB VPWR qb slewlab_dicedff_1
XFC CLK D VGND VNB VPB VPWR qc slewlab_dicedff_1
XV qa qb qc VGND VNB VPB VPWR Q slewlab_maj3_1
.ends
