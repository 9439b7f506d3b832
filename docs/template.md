# The slewlab_tall row template (second version)

Every slewlab cell sits on one fixed template. The numbers below come from
`src/slewlab/template.py` (cell geometry) and `src/slewlab/tech.py` (SKY130 layers and
rules); if this page and the code disagree, the code is right. Dimensions are in µm.
Coordinates are cell-local: (0, 0) is the lower-left corner of the placement boundary,
VGND runs along y = 0 and VPWR along y = 5.44. `slewlab template-png OUT.png` draws a tap
and a filler.

## Height, site and tracks

| item | value | why |
|---|---|---|
| height | 5.44 = 16 × 0.34 (16 met1 tracks) | the only height from 15 to 18 tracks that is also a multiple of the met3 pitch (5.44 = 8 × 0.68) |
| SITE | `slewlab_tall`, 0.46 × 5.44 | 0.46 = met2 pitch: cell edges sit on the met2 grid |
| tech LEF | kit `sky130_fd_sc_hd__nom.tlef`, unchanged | met1 horizontal pitch 0.34 offset 0.17; met2 vertical pitch 0.46 offset 0.23 |

Routing rows are the met1 tracks: row r is at y = 0.17 + 0.34·r; rows 1..14 (y 0.51 … 4.93)
carry signals, rows 0 and 15 lie under the rails. met2 tracks are at x = 0.23 + 0.46·k in
the cell as in the block (cells sit on whole sites).

## The gate line and the fingers

```
 y=5.44  ═══ VPWR: met1 0.48 (5.20..5.68), li1 0.17, an mcon every site ═══
         p fingers stand on PD0 = 2.29 and grow up (widest 2.915, top <= 5.205)
 y=2.29  ─── PD0                                     psdm, hvtp (from 2.07), nwell (from 2.07)
 y=2.165 ─── psdm / nsdm boundary (licon.9: 0.11 above the gate-line licons)
 y=1.97  ─── GATE_Y: the gate line, where gates are contacted (npc 1.785..2.155)
 y=1.695 ─── ND1                                     nsdm, substrate
         n fingers hang from ND1 and grow down (widest 1.46, bottom >= 0.235)
 y=0     ═══ VGND: met1 0.48, li1 0.17, an mcon every site ═══
```

- The gate line is placed so that an n finger of 1.46 and a p finger of 2.915 (2:1, the
  unit ratio) both fit with a licon between them: licon.14 (0.19) below, licon.9 + psdm.5a
  (0.235) above. A gate's poly is only as long as its two fingers plus the 0.595 channel:
  1x inverter poly 2.475 (the first template ran every gate rail to rail, 4.93).
- Cells whose routing needs more room may stand their n fingers on the rail side instead
  (`layout.ANCHORS`, tried second): then rows 3..5 above the n fingers also take gate
  contacts, at the price of longer n gates.
- Unit (1x) devices: n 0.54, p 1.08. 8x inverters fold into 3 fingers of 1.44 / 2.88
  (4 sites), 16x into 6 (7 sites), both at or below the kit's area.

## Horizontal grid

- Contacts and gates alternate every **0.21** (contacted gate pitch 0.42 = licon 0.17 + two
  licon-to-gate spacings of 0.05 inside `areaid.sc` (licon.11a) + gate 0.15). This is not the
  met2 pitch: pins are placed on met2 by li1 (below).
- A diffusion break puts contacts 0.52 apart (0.125 + difftap.3 0.27 + 0.125); the first
  contact sits 0.26 from the cell edge, so any two cells keep difftap.3 across the joint.
- **Outer power contacts:** a VGND or VPWR contact that is the cell's outermost contact
  takes a second licon column 0.34 further out (`SOURCE_STEP`: licon 0.17 + licon.2 0.17)
  when the site slack holds its diffusion (0.125 past the licon, 0.135 from the edge).
  That column's diffusion runs `OUTER_STEPS` (2) licon steps past the finger, away from
  the channel, with licons on the template's steps under the same li1 strip: it is a
  source only, its area switches no charge (on inv_1 the side's whole height would take
  tau 0.04 ps further; two steps keep bands of the cell edge free of diffusion). Source resistance degenerates the gate drive: on inv_1 the
  extracted VGND and VPWR resistances fall from 326 and 551 to 147 and 212 ohm, and lab
  1's tau from 26.8 to 25.1 ps with the fill below (tt; measured on the R+C netlists before issue 19, whose doubled coupling capacitance put tau about 7 % high: 23.3 ps today). The router has no grid column there, so nothing else comes
  near it. Signal contacts never get one (drain capacitance).
- **Filled signal strips** (`generator/fill_contacts.py`): once routed, a signal strip
  whose net the router put on the channel row beside it (an output going straight from
  its n drain to its p drain) may reach that row, and its licons then start at the
  finger's channel end (licon.5c) and fill the finger: a 1.08 p finger takes 3 licons
  instead of 2. Its li1 is checked against every other net's (li.3) before it changes.
- The first gate's position in the site slack: best pin alignment with met2 first, then
  the most outer power columns, then the least widening of pin li1 toward its tracks
  (li1 is capacitance), then the middle of the slack.
- Every layer keeps half its spacing rule from the left and right edges (li1 0.085, poly
  0.105, met1 0.07, diffusion 0.135): cells abut in any order and orientation.
- Diffusion licons step 0.34 away from the channel, starting at 1.45 (n) and 2.63 (p), so
  that a contact strip's li1 ends exactly on a row's li1 box and the two channel rows
  (5 and 6) stay free for gate contacts and horizontal li1.

## Pins (li1, on the met1 x met2 grid)

- A signal pin is **all of its net's li1**: the generator draws every li1 piece of the net
  again on the pin purpose (67/16) and labels it, and the LEF PORT lists all of them (no own
  metal in OBS). An assembled cell's pin spans sub-cells and is several pieces joined only
  through met2 or met3 (the assembly's drops, a met3 bridge): its LEF PORT is **one piece**
  (li1 and met1 connected through mcons), the one with the most free via crossings, the
  cell's PORTs as close together as that allows; its other pieces are OBS
  (`src/slewlab/views/lef_ports.py`). OpenROAD's pin access did not finish the voted
  flip-flop with a PORT of all three copies' pins.
- **The rule that puts pins on the grid:** the router must give every pin li1 over at least
  2 (and tries for 4) met1-track × met2-track crossings, each able to take the block
  router's via: the mcon square (0.17) at the crossing lies inside the pin's li1, and no
  other net's in-cell met1 or mcon comes within reach of the via's met1 landing (0.29 × 0.23).
  A pin's vertical li1 within 0.08 of a met2 track is widened to cover it (everything else
  in reach is a contacted pitch away, where li.3 still holds). OpenROAD's pin access finds
  for every pin at least 2 via access points on crossings, in all four orientations
  (`slewlab pin-access`, `tests/test_routability.py`).
- Power pins: VPWR/VGND on the met1 rails, VPB on the nwell, VNB on the pwell label.
- **Port order** (`src/slewlab/ports.py`, the kit's): inputs, then VGND VNB VPB VPWR (those
  the cell has), then outputs, inputs and outputs in the order of the `input` and `output`
  declarations of the cell's Verilog model. The hand schematic's `.subckt` line,
  `views/slewlab.spice`, the Verilog model's header (no power ports), the LEF's PINs and
  the layout's pin labels follow it; Magic numbers a GDS's ports in the order it reads
  their labels, so the generator writes them in this order (`build.generate`) and the
  extraction's `.subckt` line and `lef write` follow. LVS fails a schematic or an
  extraction whose `.subckt` line is in another order (`verify/lvs.py`).

## Inside the cell

- li1 first: contact strips, gate contacts and li1 on the routing grid (a column at every
  contact and gate position, and one in the middle of every diffusion break; a row at every
  met1 track). met1 only where li1 cannot do it, 0.23 wide, with its vias off rows 1 and 14
  (the via pad would be within 0.14 of a rail). Each cell's report gives its met1 fraction.
- Gates are contacted on the gate line (or, rail-anchored, on rows 3..5), in their own
  column or jogged one half-pitch to a contact column; gates of one net in neighbouring
  columns are joined by a poly strap.

## Wells, implants, threshold

- **nwell** from y = 2.07 to the top edge + 0.19, and 0.19 past the left and right edges.
  VPB is the nwell and VNB the substrate; logic cells do not tie them: the tap does.
- **nsdm** below 2.165 (to −0.19) and **psdm** above it (to 5.63), full width.
- **hvtp** from 2.07 to 5.44, full width, in every cell — logic, tap and filler — so that
  it continues through any arrangement (the first template's taps and fillers had none).
- **npc** over the gate line, full width (1.785..2.155); a rail-anchored cell widens it down
  to its lowest gate-contact row.
- Drawn in Magic: Magic has no implant or hvtp layers and writes them grown around the
  devices, not as these bands, unless the cell carries `MASKHINTS_NSDM`, `MASKHINTS_PSDM`
  and `MASKHINTS_HVTP` properties (`gds maskhints yes` before reading a GDS keeps them).
  Without them, hvtp stops short of the edge and is closer than 0.38 to the tap's band
  (hvtp.2); the grader says so (labs/lab1_inverter/handout.md).

## Tap and fill

- The tap cell is one site. Its p+ tap (y 0.315..1.66) goes to VGND, its n+ tap
  (2.67..5.125) to VPWR. Its swapped implants sit inside: along the top and bottom edges it
  keeps the logic cells' implant (nsdm at the bottom, psdm at the top), and each swapped
  implant stays nsdm.2/psdm.2 (0.38) from a neighbour's like implant, so taps, fillers and
  logic cells may meet at any corner.
- **Place a tap at least every 29.08 µm** (2 × 15 − 2 × 0.46: every diffusion within the
  15 µm of LU.2/LU.3).
- Fill cells carry rails, nwell, implants and hvtp only.
- A cell wider than that is *self-tapped* (`paths.SELF_TAPPED`): it holds tap cells of its
  own, each stretch of it within `TAP_REACH` = 14.54 µm (half the pitch) of one of them, so it
  needs no tap outside; what is left of the reach at its ends serves its neighbours
  (`cells/<cell>/report.md` states it). Its taps tie the wells to the rails: its ports are
  VPWR and VGND, no VPB/VNB.

## Abutment and orientation

Cells abut at their placement boundary (235/4). Rows alternate flipped (MX) and share a rail;
cells may be mirrored (MY). The LEF states `SYMMETRY X Y`. The test arrays place every cell
between taps, next to its mirror image in three rows, and all cells in staggered rows whose
taps and fillers move one site from row to row.
