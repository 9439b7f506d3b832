# Lab 4: a TMR voter driving a large load through a sized buffer chain

## Goal

A triple-modular-redundant (TMR) design keeps three copies of a signal and votes: the
majority of the three survives one copy upset by a particle strike. The voter here is lab 3's
mirror MAJ3 stage, and it drives a large load (500 fF: a long wire or a wide fanout)
through a chain of inverters. Size the chain by logical effort, choose the number of stages,
and check by simulation that the choice is (nearly) the fastest and that any one wrong input
leaves the output correct.

## Theory

../shared/references/001_e8f7b8d19292ca1f.txt, section "Logical Effort Summary", step by step:

1. Path effort F = G B H: G the product of the stages' logical efforts (the mirror stage's
   input A: g = 4 from lab 3's prediction; inverters 1), B = 1 (no branching on the path),
   H = C_load / Cin of the path (Cin: the voter input A, 2 unit inverters' worth).
2. N* = log4 F: the stage count for a stage effort of 4.
3. N: close to N*. The rounding rule of this lab: the voter must not invert (X = MAJ), and the
   mirror stage inverts, so N is even; of the two even neighbours of N* take the one with the
   smaller estimate D = N F^(1/N) + P, P = 4 + (N - 1) (p = 4 for the mirror stage, 1 for an
   inverter, in the notation).
4. Stage effort f = F^(1/N); working back from the load, Cin = Cout g / f for each stage
   (section "Some Definitions": f = g h).
5. Each stage's Cin in units of the unit inverter's input is its size; the lab realises it
   with library inverters in parallel (sizes rounded to whole units, the largest drives first:
   `slewlab_inv_1` .. `slewlab_inv_32`).

With the stated load: F = 327, N* = 4.18, N = 4, f = 4.25, stages of 2x (the mirror), 2x,
9x and 38x: the reference cell `slewlab_voter_38` is that chain laid out as one cell. The
lab prints every number (`src/slewlab/labs/sizing.py`, small functions you can call).

The estimate is D = N f + P in units of lab 1's tau. Section "Logical Effort in Real Life"
warns it is an estimate: the report sets the measured delay beside it twice, once with
the notation's numbers (g = 4, p = 4, p_inv = 1) and once with the g, p and p_inv measured
in the same run, and splits the difference.

**The single-fault test.** With one input held at 0 or at 1 and the other two switching
together, the output must follow the two: any one wrong input is outvoted. Tested at tt
and ss on every combination (3 inputs x 2 held levels x the others at 0, 1, 0).

## Tasks

1. Run `slewlab lab-report lab4_voter` and read `labs/lab4_voter/report.md`: the sizing,
   the delays of the N-1, N and N+1 chains (each sized the same way, f = F^(1/M)) into the
   load, the reference cell's delay, both estimates, and the fault test at tt and ss.
2. Change the load: `slewlab lab-report lab4_voter --load 2000` (any value in fF; the report
   goes to `build/lab-report/lab4_voter/report_2000fF.md`, the committed report stays). Watch
   N* and N move, and check that the chosen N stays within 5 % of the best.
3. Redo the sizing by hand for one load and compare it with the printout.
4. Draw the voter (schematic `cells/slewlab_voter_38/slewlab_voter_38.spice`: the lab 3
   mirror stage and the 2x, 9x, 38x inverters, fingers as listed) as one cell on the
   template, pins A, B, C, X, VPWR, VGND, VPB, VNB, and grade it:
   `slewlab grade lab4_voter my_voter.gds [--json out.json]`.

## What the grader checks

| check | how | pass |
|---|---|---|
| drc | Magic `drc(full)`, your cell between two `slewlab_tap` cells | zero errors |
| lvs | extraction against `slewlab_voter_38.spice`, netgen | "match uniquely", no property (size) errors: an input tied to another or a missing stage fails here |
| fault | ngspice on the R+C extraction at tt and ss, 500 fF load: each input held at 0 and at 1 while the other two switch 0 -> 1 -> 0 | every settled output sample right (> 0.9 VDD / < 0.1 VDD) |
| delay | ngspice at tt, your voter and the reference in one deck, each driven by two unit inverters (A switching, B = 1, C = 0) into 500 fF | delay A -> X at most 10 % above the reference's ("too slow"); the driver's delay into A at most 10 % above ("input too heavy") |

Exit codes as in lab 1: 0 pass, 1 a check failed, 2 usage, 3..9 bad input or set-up.

## The bench

`labs/lab4_voter/lab.toml` (the load, the design value of the unit inverter's input the
reference was sized with, the inverters the chains may use) and `src/slewlab/labs/voter.py`.
The N-1, N, N+1 chains are built from the library's extracted cells: stage 1 is
`slewlab_maj3_1`'s mirror stage (its output net exposed, as in lab 3), whose own 1x output
inverter is part of stage 2, and every later stage is library inverters in parallel. The
chains with an odd N invert: only their delay is compared. The measured parameters (tau,
p_inv, the unit inverter's Cin, the mirror stage's g and p on input A) come from chains
and charge benches in the same run.
