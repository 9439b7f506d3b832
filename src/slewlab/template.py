"""The slewlab_tall row template: every fixed dimension of a row cell, in nm.

One place for the numbers; docs/template.md explains them and `slewlab template-png`
draws them. Coordinates are cell-local: (0, 0) is the lower-left corner of the
placement boundary, VGND runs along y = 0 and VPWR along y = HEIGHT.
"""
from . import tech

LIB = "slewlab"              # cell name prefix: slewlab_inv_1, ...
SITE = "slewlab_tall"        # our own SITE (not a kit site name)
SITE_W = 460                 # = met2 pitch; two placement slots per site
TRACK_PITCH = 340            # met1 (horizontal) pitch of the kit's tech LEF
TRACK_OFFSET = 170
N_TRACKS = 16
HEIGHT = N_TRACKS * TRACK_PITCH   # 5440: also 8 met3 pitches

# Horizontal placement grid: slot j has its centre at SLOT_X0 + j * SLOT.
# Gates and diffusion contacts alternate on slots, so the gate pitch is 2 slots.
SLOT = SITE_W // 2           # 230
SLOT_X0 = SLOT // 2          # 115
SLOTS_PER_SITE = 2
FIRST_CONTACT_SLOT = 1       # keeps diffusion >= DIFF_S/2 from the cell edge
BREAK_SLOTS = 3              # contact-to-contact distance across a diffusion break

# Routing rows (met1 tracks and li1 rows share them): y = TRACK_OFFSET + r * TRACK_PITCH.
FIRST_ROW, LAST_ROW = 1, N_TRACKS - 2   # rows 0 and 15 lie under the rails

# Power rails, centred on the cell's lower and upper edges.
RAIL_MET1_HALF = 240         # met1 rail 0.48 wide
RAIL_LI_HALF = 85            # li1 rail 0.17 wide under the met1 rail

# Diffusion: n-channel grows up from ND0, p-channel down from PD1.
ND0 = 385                    # bottom of every nfet (row 1 contacts fit with 40 nm enclosure)
ND1_MAX = 1580               # highest nfet top: licon.14 to the row-5 poly contact
PD1 = HEIGHT - ND0           # 5055, mirror of ND0
PD0_MIN = 2870               # lowest pfet bottom: Magic's 0.235 from the row-7 poly licon
                             # (licon.9 0.11 to psdm + psdm.5a 0.125 enclosure of pdiff)
WN_MAX = ND1_MAX - ND0       # 1195 nm widest n finger
WP_MAX = PD1 - PD0_MIN       # 2185 nm widest p finger

# Gate contacts: n-side gates contact on row 5, p-side on row 7; a gate that spans
# both may use either. Neighbouring gates (2 slots apart) must use different rows,
# because two poly pads side by side are closer than poly.2.
PC_ROW_N, PC_ROW_P = 5, 7

# Wells and implants (full cell width, so neighbours merge when they abut).
NWELL_Y = 2290               # nwell from here to HEIGHT + overhang; VPB is this nwell
# nsdm below NSDM_Y1, psdm above PSDM_Y0 (swapped in the tap cell). The gap keeps the
# poly licons out of both implants (licon.9) and, where a tap cell swaps them, keeps
# the diagonal corners of like implants >= nsdm.2/psdm.2 (0.38) apart.
NSDM_Y1 = ND1_MAX + tech.IMPLANT_ENC                            # 1705
PSDM_Y0 = TRACK_OFFSET + PC_ROW_P * TRACK_PITCH + tech.CONT // 2 + 110   # 2745
HVTP_Y = NWELL_Y             # hvtp over the whole p half: every pfet is _hvt
NPC_Y0 = TRACK_OFFSET + PC_ROW_N * TRACK_PITCH - tech.CONT // 2 - tech.NPC_LICON_ENC
NPC_Y1 = TRACK_OFFSET + PC_ROW_P * TRACK_PITCH + tech.CONT // 2 + tech.NPC_LICON_ENC

# Unit (1x) device widths: the textbook 2:1 p/n ratio.
WN_UNIT = 540
WP_UNIT = 1080               # 2x fits one p finger (WP_MAX)

# Latch-up: every diffusion within LU distance of a tap; the tap cell holds both taps.
TAP_SITES = 2
MAX_TAP_PITCH = 2 * tech.LATCHUP_TAP_DIST - 2 * SITE_W * TAP_SITES  # 28.16 um between taps


def row_y(r: int) -> int:
    return TRACK_OFFSET + r * TRACK_PITCH


def slot_x(j: int) -> int:
    return SLOT_X0 + j * SLOT


def rows() -> range:
    return range(FIRST_ROW, LAST_ROW + 1)


# What may lie outside the placement boundary (the grader's template check): wells and
# implants up to the nwell overhang on every side (neighbours' wells merge), rail layers
# only in the rail bands (x inside the cell, |y - rail| <= RAIL_MET1_HALF); nothing else.
WELL_OVERHANG = tech.NWELL_OVERHANG
OVERHANG_LAYERS = (tech.NWELL, tech.NWELL_PIN, tech.PWELL, tech.PWELL_PIN, tech.NSDM, tech.PSDM,
                   tech.HVTP, tech.LVTN)
RAIL_LAYERS = (tech.LI, tech.LI_PIN, tech.MCON, tech.MET1, tech.MET1_PIN)
