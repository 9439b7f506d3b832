# Lab 1: the inverter — tau, p_inv, FO4 and the ring oscillator

## Goal

Draw a 1x inverter on the `slewlab_tall` row template that is as fast as the library's
`slewlab_inv_1`, and measure the numbers every later lab is expressed in: the delay unit
tau, the inverter's parasitic delay p_inv and the FO4 delay.

## Theory

Read ../shared/references/001_e8f7b8d19292ca1f.txt, section "Logical Effort Formalism" and
section "Some Definitions": the delay of a stage, in units of tau, is d = f + p = g h + p, with
h = Cout / Cin the electrical effort (fanout), g the logical effort (1 for the inverter, by
definition) and p the parasitic delay (the gate's own drain capacitance).

- An inverter driving h copies of itself has d = tau (h + p_inv): a straight line in h. Its
  slope is tau, its intercept tau p_inv. The fanout-4 delay is FO4 = tau (4 + p_inv).
- Section "Warm-ups with Logical Effort": with p = 1 a ring of N inverters at fanout 1 has a
  stage delay of 2 tau and oscillates at 1/(4 N tau) — i.e. at f = 1 / (2 N d) where d is the
  FO1 stage delay — and the FO4 delay is about 5 tau, which is why delays are reported in FO4.

Measured on the library's cell (`labs/lab1_inverter/report.md`), p_inv is not 1. Find out
from your own cell why.

## Tasks

1. Draw the inverter in Magic or KLayout (any tool that writes GDS or a Magic `.mag`):
   nfet `sky130_fd_pr__nfet_01v8` W 0.54 L 0.15, pfet `sky130_fd_pr__pfet_01v8_hvt` W 1.08 L 0.15
   (the reference schematic: `cells/slewlab_inv_1/slewlab_inv_1.spice`). Follow
   `docs/template.md`: height 5.44, width a multiple of 0.46, rails, wells, implants,
   pins as labels on their li1 or met1 shapes (A, Y, VPWR, VGND), VPB on nwell and VNB on pwell, and the placement
   boundary (prBoundary, GDS 235/4; in Magic `property FIXED_BBOX`).
2. Predict, before simulating, which of your layout choices (contacts, poly length, output
   wire) add to the input capacitance and which to the drain capacitance, and how each moves
   tau, p_inv and FO4.
3. Run `slewlab lab-report lab1_inverter` and read the reference's tau, p_inv and FO4 at tt and ss,
   the residual of the straight-line fit and the ring oscillator beside 1/(2 N d).
   Add `--png DIR` for the delay-against-fanout plot: the measured points, the fitted line
   drawn from h = 0 (its intercept is p_inv tau) and tau marked as the rise over one unit of h.
4. Grade your cell: `slewlab grade lab1_inverter my_inv.gds [--cell NAME] [--json verdict.json] [--keep]`.
   The grader also prints your own cell's g and p (from fanout chains of your cell).

## What the grader checks

The cell (reference: `slewlab_inv_1`) is copied into a work folder under `build/grade/`; your
file is only read, and the folder is removed after the grade unless you add `--keep`. A cell
drawn in a hierarchy (a top cell that places your cell) is flattened first, and the verdict
says so in a `note:` line. The placement boundary is read from prBoundary (GDS 235/4, what
Magic writes for `property FIXED_BBOX`), else from areaid.sc (81/4) or the kit's outline
layer (236/0); a note says which.

| check | how | pass |
|---|---|---|
| template | your cell against the `slewlab_tall` template, before any DRC | origin at the boundary's lower-left corner (0, 0); height 5.44; width a multiple of the 0.46 site; met1 rails 0.48 wide over the whole width, centred on the lower (VGND) and upper (VPWR) edge; nothing outside the boundary except wells and implants (at most 0.19 over) and the rails. Each fault is one line that says what the template wants |
| drc | Magic `drc(full)` of four arrangements, as a library cell is used: between two `slewlab_tap` cells; next to a copy of itself; next to its mirror image; with a flipped row above (and a row above that) | zero errors in every arrangement; each error is listed with its rule, the arrangement it lies in and its box in um (frame of the arrangement's first cell). A cell that is clean between taps but not when abutted is told so |
| klayout | the kit's KLayout deck `sky130A_mr.drc` (feol, beol, offgrid) on the same four arrangements | zero errors, listed the same way |
| lvs | Magic extraction (devices) against `slewlab_inv_1.spice`, netgen with the kit's setup | "match uniquely", pins where they belong, no property (size) errors. A device of another size is printed with its schematic and layout W/L; two swapped pins are named ("A and Y are swapped") |
| delay | Magic R+C extraction, ngspice at tt (25 C, 1.80 V), your cell and `slewlab_inv_1` on the same bench (one small deck each): a reference inverter drives the cell, which drives 4 reference inverters | delay (mean of rise and fall, 50 %-50 %) at most 10 % above the reference's ("too slow" otherwise); the driver's delay into your input at most 10 % above its delay into the reference's ("input too heavy": an oversized input only moves the delay elsewhere) |

If you draw in Magic: Magic has no implant layers. It writes nsdm, psdm and hvtp grown around
your devices (diffusion + 0.125 um, pfet + 0.18 um), not the template's full-width bands,
unless the cell carries them as `MASKHINTS_NSDM`, `MASKHINTS_PSDM` and `MASKHINTS_HVTP`
properties. Without them, your hvtp stops short of the edge and sits closer than 0.38 um to the
tap's band (hvtp.2), and two cells meeting at their left edges leave implant slivers (nsdm.1,
psdm.1). Start from the reference the way Magic keeps the bands: `gds maskhints yes`, then
`gds read` of the reference GDS; the grader adds a hint line when this is what its errors are.

drc and klayout run only when the template check passes: a cell of the wrong height or width
placed between taps gives errors that say nothing about what is wrong.

Exit code 0 only when all five pass, 1 when a check fails. Bad input gets one line and its
own code: 3 missing file, 4 not a layout, 5 wrong or missing top cell, 6 missing pins,
7 no placement boundary, 8 Magic cannot extract it, 9 set-up (tools, library not built),
11 a file or cell name Magic and netgen cannot take (a space in it: `my inv.mag` is refused
at once; name it `my_inv.mag`).

## The bench

Configured in `labs/lab1_inverter/lab.toml`, built by `src/slewlab/labs/bench.py`:
fanout chains of 4 stages (each stage drives h copies of itself, stage 3 is measured;
h = 1..4, `[bench] fanouts`: the report and the grader fit the same fanouts, so tau and p_inv
have one definition and the grader prints the same tau as the report), the fixed-load bench
above, and an 11-stage
ring at fanout 1 started from alternating levels. 50 ps (10-90 %) source edges; every
cell is the Magic R+C extraction of its layout.
