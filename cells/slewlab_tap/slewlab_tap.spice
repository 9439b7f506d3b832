* slewlab_tap: well and substrate tap, no devices. VPB joins VPWR and VNB joins VGND
* through the tap diffusion only.
.subckt slewlab_tap VGND VNB VPB VPWR
.ends
