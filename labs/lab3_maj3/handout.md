# Lab 3: MAJ3 as a mirror gate

## Goal

Build the 3-input majority gate X = A.B + C.(A + B), the heart of every TMR voter, as a
mirror gate followed by an output inverter. Predict the logical effort g of each input and
the parasitic delay p of the mirror stage in the reference's notation, measure them on the
library's cell (`slewlab_maj3_1`), and explain why the three inputs differ. Then draw a MAJ3
that matches the reference.

## Theory

../shared/references/001_e8f7b8d19292ca1f.txt, section "Calculating Logical Effort for a Gate":
size a gate for the drive of the unit inverter (pMOS 2, nMOS 1, input capacitance 3 units);
g is its input capacitance over 3. Section "Some Definitions": d = g h + p; the parasitic
delay p counts the drain capacitance on the output, in units of the inverter's (p_inv).

**The mirror stage.** Majority is self-dual: MAJ(A', B', C') = MAJ(A, B, C)'. So the pull-up
network may have the same shape as the pull-down one (a "mirror"), and each network is
two branches:

    series branch  Y' - A - (inner node) - B - rail
    carry branch   Y' - C - (inner node) - (A || B) - rail

The pull-down conducts when A.B + C.(A + B) is 1; the identical pull-up conducts when
A'.B' + C'.(A' + B') is 1, which is the same as when MAJ is 0. The stage output Y' is the
inverted majority; the output inverter gives X.

**Prediction, in the notation.** Every path from Y' to a rail is two devices in series, so
for the unit inverter's drive every nMOS is 2 and every pMOS 4 wide:

| input | devices on its gate | Cin (units) | g = Cin / 3 |
|---|---|---|---|
| A | 2 nMOS (2) + 2 pMOS (4) | 12 | 4 |
| B | 2 nMOS (2) + 2 pMOS (4) | 12 | 4 |
| C | 1 nMOS (2) + 1 pMOS (4) | 6 | 2 |

The drains on Y' are A's and C's devices next to the output: 2 + 2 + 4 + 4 = 12 units, p =
12 / 3 = 4 p_inv. The library's stage uses unit devices (nMOS 0.54, pMOS 1.08 um): half the
drive and half every capacitance, so the same g and p. The report computes these numbers
from the schematic (`src/slewlab/labs/mirror.py`, `predict`).

**Stack positions.** A, B and C do not sit in the same places:

- C: one device per network, next to the output (carry branch). Putting C there, and not
  the A || B pair, leaves two drains on Y' per network instead of three (lower p).
- A: next to the output in the series branch, at the rail in the carry branch.
- B: at the rail in both branches.

Section "Logical Effort in Real Life": the model leaves things out. Predict, before you
measure, which input has the largest Cin (the gate-drain overlap of a device next to the
output sees the output swing), which the largest p (a device at the rail must also charge
the inner node above it when it switches), and where a late-arriving signal belongs.

## Tasks

1. Run `slewlab lab-report lab3_maj3` and read `labs/lab3_maj3/report.md`: per input g,
   g_rise, g_fall, p, Cin, and the cell's delay into 4 unit inverters, at tt and ss.
2. Explain each input's difference from the prediction and from the other inputs by its stack
   position, with the report's numbers (lab 2's report has the device facts: the weak hvt
   pMOS, stacks that are not two resistors).
3. Draw `maj3` (schematic `cells/slewlab_maj3_1/slewlab_maj3_1.spice`: twelve devices, the
   internal nets as named there) on the template (see lab 1 for the rules), pins A, B, C, X,
   VPWR, VGND, VPB, VNB. Keep every input in its stack position: LVS checks it (A and C swapped,
   or A and B, no longer match).
4. Grade it: `slewlab grade lab3_maj3 my_maj3.gds [--json out.json]`.

## What the grader checks

| check | how | pass |
|---|---|---|
| drc | Magic `drc(full)`, your cell between two `slewlab_tap` cells | zero errors (listed with rule and location in um) |
| lvs | extraction against `slewlab_maj3_1.spice`, netgen | "match uniquely", inputs in their stack positions, no property (size) errors |
| delay | ngspice at tt on the R+C extraction, your cell and the reference on the same benches (one small deck each), each input measured with the other two held at different levels (first input high, second low) | per input: the cell's delay into 4 `slewlab_inv_1` at most 10 % above the reference's ("too slow"); the driver's delay into the input at most 10 % above ("input too heavy"); the mirror stage's g (its output found in your extraction by structure, fanout chains h = 1..4) within 10 % of the reference's, above or below ("g off") |

Exit codes as in lab 1: 0 pass, 1 a check failed, 2 usage, 3..9 bad input or set-up.

## The bench

`labs/lab3_maj3/lab.toml`, `src/slewlab/labs/mirror.py` and `bench.py`. The mirror stage's
output net is exposed as a port: in the extraction it is the one net whose gates drive the
output X (`src/slewlab/labs/inner.py`). Chains of 4 copies of the stage, each driving h
copies of itself through the measured input; each stage also drives its own cell's output
inverter, a fixed side load, so the fit's intercept is p + g C_side / Cin: the report takes
that term out (C_side as the unit inverter's input). Every input is measured with both
sensitising choices of the other two (e.g. for A: B = 1, C = 0 and B = 0, C = 1).
