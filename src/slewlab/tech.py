"""SKY130 facts the generator relies on: the kit, GDS layer numbers, device names and the
design rules (in nm) that shape the template. Technology only; no cell geometry here."""

# The one kit under $PDK_ROOT the library is built on, and the OpenROAD-flow-scripts platform
# of that kit ($FLOW_HOME/platforms): named here only; slewlab.kit opens files in both and
# checks that every kit name a deck, script or config carries is one of these (issue 30).
KIT = "sky130A"
FLOW_PLATFORM = "sky130hd"

# (layer, datatype) in the kit's GDS map (libs.tech/magic cifoutput, sky130_fd_pr).
NWELL = (64, 20)
NWELL_LABEL = (64, 5)
PWELL_LABEL = (64, 59)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
LI_PIN = (67, 16)
LI_NET_TEXT = (67, 20)     # text on li1 drawing: Magic names the net, makes no port
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVTP = (78, 44)
NPC = (95, 20)
AREAID_SC = (81, 4)
PR_BOUNDARY = (235, 4)
# Other layers a placement boundary is found on: Magic reads areaid.sc (STDCELL) as the
# cell boundary too, and the kit's sky130_fd_sc_* GDS carry a 236/0 outline.
OUTLINE = (236, 0)
BOUNDARY_LAYERS = (PR_BOUNDARY, AREAID_SC, OUTLINE)
NWELL_PIN = (64, 16)
PWELL = (64, 44)
PWELL_PIN = (122, 16)
LVTN = (125, 44)

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# Design rules (nm), names as in the SKY130 periphery rules.
DIFF_W = 150            # difftap.1
DIFF_S = 270            # difftap.3
POLY_W = 150            # poly.1a (gate length of the 1v8 devices)
POLY_S = 210            # poly.2
POLY_EXT = 130          # poly.8: gate poly past diffusion
DIFF_EXT = 250          # poly.7: diffusion past gate
POLY_DIFF_S = 75        # poly.4
CONT = 170              # licon.1 / mcon.1 square
LICON_S = 170           # licon.2
LICON_DIFF_ENC = 40     # licon.5a
LICON_DIFF_ENC1 = 60    # licon.5c, one direction
LICON_GATE_S = 55       # licon.11
LICON_GATE_S_SC = 50    # licon.11a: the same inside areaid.sc (standard cells)
LICON_POLY_ENC = 50     # licon.8
LICON_POLY_ENC1 = 80    # licon.8a, two opposite sides
PLICON_DIFF_S = 190     # licon.14
PLICON_NDIFF_S = 190    # licon.14: poly licon to n diffusion
PLICON_PDIFF_S = 235    # licon.9 + psdm.5a, as Magic checks it: poly licon to p diffusion
PLICON_PSDM_S = 110     # licon.9: poly licon to psdm
TAP_LICON_ENC1 = 120    # licon.7
NPC_LICON_ENC = 100     # npc.5
LI_W = 170              # li.1
LI_S = 170              # li.3
LI_LICON_ENC1 = 80      # li.5, one of two adjacent sides
MET1_W = 140            # m1.1
MET1_S = 140            # m1.2
MET1_AREA = 83000       # m1.6, nm^2
LI_AREA = 56100         # li.6, nm^2
MCON_S = 190            # ct.2: mcon spacing
VIA1_W = 150            # via.1a
VIA1_S = 170            # via.2
MET1_VIA1_ENC = 55      # via.4a
MET1_VIA1_ENC1 = 85     # via.5a, one of two adjacent sides
MET2_W = 140            # m2.1
MET2_S = 140            # m2.2
MET2_VIA1_ENC = 55      # m2.4
MET2_VIA1_ENC1 = 85     # m2.5, one of two adjacent sides
MET2_AREA = 67600       # m2.6, nm^2
VIA2_W = 200            # via2.1a
VIA2_S = 200            # via2.2
MET2_VIA2_ENC = 40      # via2.4
MET2_VIA2_ENC1 = 85     # via2.4a, one of two adjacent sides
MET3_W = 300            # m3.1
MET3_S = 300            # m3.2
MET3_VIA2_ENC = 65      # m3.4
MET3_AREA = 240000      # m3.6, nm^2
MET1_MCON_ENC = 30      # m1.4
MET1_MCON_ENC1 = 60     # m1.5, one of two adjacent sides
NWELL_PDIFF_ENC = 180   # nwell.5a? (diff.8): nwell enclosure of p+ diff
NWELL_NDIFF_S = 340     # difftap.9: n+ diff to nwell
NWELL_OVERHANG = 190    # nwell past the cell edge, as the kit draws it
IMPLANT_ENC = 125       # nsdm/psdm enclosure of diff
IMPLANT_SPACE = 380     # nsdm.2 / psdm.2
HVTP_W = 380            # hvtp.1
LATCHUP_TAP_DIST = 15000  # LU.2 / LU.3: any diffusion within 15 um of a tap

# Routing layers of the kit's tech LEF -> GDS layer number; purposes are datatypes
# (KLayout's DEF reader writes a block's wires, pins and labels with these).
ROUTING_GDS = {"li1": 67, "mcon": 67, "met1": 68, "via": 68, "met2": 69, "via2": 69,
               "met3": 70, "via3": 70, "met4": 71, "via4": 71, "met5": 72}
CUT_LAYERS = ("mcon", "via", "via2", "via3", "via4")
DT_DRAWING, DT_PIN, DT_LABEL, DT_CUT = 20, 16, 5, 44
