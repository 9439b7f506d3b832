# Lab 2: logical effort of NAND2 and NOR2

## Goal

Measure the logical effort g and the parasitic delay p of the library's 2-input NAND and NOR
for each input, compare them with the textbook's 4/3 and 5/3, and explain the difference with
measured device data. Then draw a NAND2 or a NOR2 that matches the reference cell
(`slewlab_nand2_1` or `slewlab_nor2_1`).

## Theory

../shared/references/001_e8f7b8d19292ca1f.txt, section "Calculating Logical Effort for a Gate":
a gate is sized to have the drive of the reference inverter (2x pMOS, 1x nMOS); its logical
effort is then its input capacitance over the inverter's (3 units). NAND2: nMOS 2 in series,
pMOS 2 in parallel: g = 4/3. NOR2: nMOS 1 in parallel, pMOS 4 in series: g = 5/3. Both have
p = 2 p_inv (twice the inverter's drain capacitance on the output). Section "Logical Effort
Formalism": g = tau_gate / tau_inv — so g is measured as the slope of the gate's delay
against h divided by the inverter's slope (tau), and p as the intercept over tau.
Section "Logical Effort in Real Life" warns that real circuits bend the model.

The textbook numbers rest on three assumptions: the pMOS has half the nMOS's mobility, two
devices in series are two resistors, and input capacitance is gate width. Lab 2's report
measures each of them.

## Tasks

1. Run `slewlab lab-report lab2_nand_nor` and read `labs/lab2_nand_nor/report.md`: g and p per
   input (A, the device next to the output; B, the device next to the rail), per edge
   (g_rise, g_fall), at tt and ss; the unit nfet/pfet on-current ratio (the mobility ratio),
   two devices in series against one, and the input capacitance of each input.
2. Explain, with those numbers, why NAND2's g is below 4/3 and NOR2's far below 5/3, and why
   the two inputs of one gate differ. Which input should take the late-arriving signal?
3. Draw `nand2` (schematic `cells/slewlab_nand2_1/slewlab_nand2_1.spice`) or `nor2`
   (`cells/slewlab_nor2_1/slewlab_nor2_1.spice`) on the template (see lab 1 for the rules),
   pins A, B, Y, VPWR, VGND, VPB, VNB. Keep A on the device next to Y: LVS checks it.
4. Grade it: `slewlab grade lab2_nand_nor my_nand2.gds [--target nand2|nor2] [--json out.json] [--keep]`.
   The target is taken from the cell name (it must contain `nand2` or `nor2`) unless given.

## What the grader checks

As in lab 1 (template, drc and klayout in four arrangements, lvs), with the target's
reference schematic, and the delay check per input:

| check | how | pass |
|---|---|---|
| template | your cell against the `slewlab_tall` template (lab 1 lists what it wants) | no fault |
| drc, klayout | Magic `drc(full)` and the kit's KLayout deck (feol, beol, offgrid): your cell between two `slewlab_tap` cells, next to a copy of itself, next to its mirror image, with a flipped row above | zero errors in every arrangement (listed with rule, arrangement and location in um) |
| lvs | extraction against the target's reference schematic, netgen | "match uniquely", no property (size) errors: a device of another size is printed with its schematic and layout W/L; "A and B are swapped" when exchanging them makes the netlists match |
| delay | ngspice at tt on the R+C extraction, your cell and the reference on the same benches (one small deck each), each input measured with the other input non-controlling (VDD for NAND2, 0 for NOR2) | per input: delay into 4 `slewlab_inv_1` at most 10 % above the reference's ("too slow"); the driver's delay into the input at most 10 % above ("input too heavy"); measured g (fanout chains of your cell, h = 1..4, slope over tau) at most 10 % above the reference's g ("g too high") |

The g limit is one-sided. A lower g means less input capacitance for the same drive: a
better gate, not a wrong one. A cell that lowers g only by being small or weak does not
pass anyway: its delay into the fixed load is too slow. The verdict prints the limit and
says "one-sided: a lower g passes".

Exit codes as in lab 1: 0 pass, 1 a check failed, 2 usage (unknown lab or target),
3..9 and 11 bad input or set-up, one line each. `--keep` keeps the work folder.

## The bench

`labs/lab2_nand_nor/lab.toml` and `src/slewlab/labs/bench.py`: chains of 4 copies of a gate,
each driving h copies of itself through the measured input, stage 3 measured, h = 1..4
(`[bench] fanouts`, the same list for the report and the grader: one tau, one g, one p); the
reference inverter's chains give tau in the same run. The report adds the unit-device currents
(W 1 um, L 0.15 um) and each input's charge on a full swing (Cin = Q / VDD).
