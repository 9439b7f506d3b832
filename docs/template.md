# The slewlab_tall row template

Every slewlab cell sits on one fixed template. The numbers below come from
`src/slewlab/template.py` (cell geometry) and `src/slewlab/tech.py` (SKY130 layers and
rules). Those two files are where the numbers are defined. If this page and the code
disagree, the code is right. Dimensions are in µm. The code works in nm.
Coordinates are cell-local: (0, 0) is the lower-left corner of the placement boundary,
VGND runs along y = 0 and VPWR along y = 5.44.

The drawing is made on request, not committed: `slewlab template-png template.png`.
It shows a tap cell and a 2-site fill cell, rendered by KLayout with the kit's colours.

## Height, site and tracks

| item | value | why |
|---|---|---|
| height | 5.44 = 16 × 0.34 (16 met1 tracks) | 16 tracks is the only height from 15 to 18 tracks that is also a multiple of the met3 pitch 0.68 (5.44 = 8 × 0.68). Rows of any parity therefore stay on the met3 grid. |
| SITE | `slewlab_tall`, 0.46 × 5.44, our own name (not a kit site) | 0.46 = met2 pitch, so cell edges and pins line up with vertical met2. One site = 2 placement slots of 0.23, and one gate pitch. |
| tech LEF | kit `sky130_fd_sc_hd__nom.tlef`, unchanged | met1 horizontal pitch 0.34, offset 0.17; met2 vertical 0.46; met3 horizontal 0.68 |

Tracks and routing rows are the same thing: row r is at y = 0.17 + 0.34·r.
Rows 0 (y = 0.17) and 15 (y = 5.27) lie under the rails. **Signal routing uses rows 1..14**
(y = 0.51 … 4.93), on li1 and met1.

## Cross-section (one cell, y upward)

```
 y=5.63 ┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄┄ nwell top (0.19 overhang)
 y=5.44 ═════ VPWR met1 0.48 (5.20..5.68), li1 0.17, mcon every site ═════
        row 15 (under rail)
 y=5.055 ─── top of every p diffusion (PD1)
          p fingers grow DOWN, max 2.185 wide        psdm, hvtp, nwell (VPB)
 y=2.87  ─── lowest p diffusion bottom (PD0_MIN)
 y=2.735 ┐  npc band; row 7 (y=2.55) = p-side gate contacts
 y=2.29  ┼──── nwell edge = hvtp edge (psdm from 2.745, nsdm to 1.705) ──────────────────
         │  row 5 (y=1.87) = n-side gate contacts
 y=1.685 ┘
 y=1.58  ─── highest n diffusion top (ND1_MAX)
          n fingers grow UP, max 1.195 wide         nsdm, substrate (VNB)
 y=0.385 ─── bottom of every n diffusion (ND0)
        row 0 (under rail)
 y=0     ═════ VGND met1 0.48 (-0.24..0.24), li1 0.17, mcon every site ═════
```

## Rails

- met1 0.48 wide, centred on the lower (VGND) and upper (VPWR) cell edge. Half of each rail
  lies outside the cell, so the rails of abutting rows overlap.
- li1 0.17 wide under each met1 rail, with one mcon (0.17 square) at the centre of every
  site (x = 0.23 + 0.46·k).

## Wells, implants, threshold

- **nwell** from y = 2.29 to the top edge, extended 0.19 beyond the cell on the left, right
  and top (as the kit draws it). It covers the full cell width, so the nwells of abutting
  cells merge.
- **VPB = the nwell, VNB = the p substrate.** No logic cell connects them to the rails.
  They reach VPWR/VGND only through the tap cell's tap diffusion. A block's LVS reference
  therefore needs global VPB/VNB connections.
- **Implants**, full width: nsdm below y = 1.705 (n diffusion top 1.58 + 0.125), psdm above
  y = 2.745 (row-7 poly licon top + licon.9 0.11). The gap keeps poly licons out of both
  implants and, where the tap cell swaps them, keeps like implants of neighbours 0.49 apart
  at the diagonal corner (nsdm.2/psdm.2 0.38). In the tap cell they are swapped (psdm below for the p+ tap to VGND, nsdm above for the n+ tap to VPWR).
- **hvtp** over the whole p half (y ≥ 2.29). Every pfet is `sky130_fd_pr__pfet_01v8_hvt`.
  Every nfet is `sky130_fd_pr__nfet_01v8`.
- **npc** band, full width, from y = 1.685 to 2.735: it covers the licons of rows 5 and 7
  with the 0.10 npc.5 enclosure.

## Diffusion zones

| | from | extends | max finger width | limit |
|---|---|---|---|---|
| n (nfets) | ND0 = 0.385 | up | 1.195 (top ≤ 1.58) | licon.14 to the row-5 poly contact |
| p (pfets) | PD1 = 5.055 | down | 2.185 (bottom ≥ 2.87) | Magic's 0.235 (licon.9 + psdm.5a) to the row-7 poly licon |

ND0 is set so that row-1 contacts keep the 0.04 licon enclosure. PD1 = 5.44 − ND0 mirrors it.
**Unit (1×) devices: n 0.54, p 1.08** (a 2:1 p/n ratio).

## Horizontal grid

- **Slot** = 0.23. Slot j is centred at x = 0.115 + 0.23·j, so a site holds 2 slots.
- Gates and diffusion contacts alternate on slots, so the **gate pitch is 0.46** (2 slots).
- **Diffusion break**: across a break, the contacts on either side are 3 slots (0.69) apart.
- **Edge slots stay empty.** The first contact is on slot 1, and the router does not use
  the first or last slot. This keeps diffusion at least DIFF_S/2 = 0.135 from the cell edge,
  so any two abutting cells keep difftap.3 (0.27) between them.

## Gate contacts

- Gate contacts of n-side gates are on **row 5** (y = 1.87). Those of p-side gates are on
  **row 7** (y = 2.55). A gate that spans both sides may use either row.
- **Neighbouring gates (2 slots apart) must use different rows.** Two poly pads side by side
  would be closer than poly.2 (0.21).

## Pins

Each signal pin is a vertical met1 bar on one slot spanning 3 consecutive tracks
(rows r..r+2). It is labelled with the net name. Power pins are on the rails:
VPWR/VGND on met1, VPB on nwell and VNB on pwell labels.

## Latch-up and taps

- Every diffusion must lie within 15 µm of a tap (Magic full DRC, LU.2 / LU.3).
- The tap cell is 2 sites (0.92) wide. Its p+ tap (y 0.385..1.58) goes to VGND and its
  n+ tap (y 2.87..5.055) to VPWR.
- **Place a tap cell at least every 28.16 µm in a row** (2 × 15 − 2 × 0.92; this is the
  distance between taps).
- Lone cells fail nwell.4 / LU.2 / LU.3. Check cells placed between tap cells.
- Fill cells contain only the rails, nwell and labels. They keep rails and wells
  continuous across a gap.

## Abutment and orientation

- Cells abut at their placement boundary (prBoundary, layer 235/4). Wells, implants, hvtp,
  npc and rails are full width, so they merge across the joint.
- Rows alternate and are flipped about the x axis (MX), so neighbouring rows share a
  VPWR or VGND rail.
- A cell may also be mirrored in x (about the y axis). The LEF states `SYMMETRY X Y`.
