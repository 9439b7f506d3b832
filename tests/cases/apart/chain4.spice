* Four 1x inverters in a chain A -> X -> Y -> Z -> Q, for the placement's apart constraint:
* left to itself the placement puts X's and Y's drains side by side (one shared rail contact
* between); kept apart they go to opposite ends.
.subckt chain4 A VGND VNB VPB VPWR Q
XN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XN2 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XP2 Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XN3 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XP3 Z Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
XN4 Q Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XP4 Q Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.08 l=0.15
.ends
