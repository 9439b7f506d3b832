# Issue 11: where slewlab_voter_38's characterisation time goes

(Issue 18 took the step-mark lever below: see the last section.)

Measured on branch `voterlib`, one core (`taskset -c 6` or `7`), CPU seconds of the ngspice
children (`getrusage(RUSAGE_CHILDREN)`), cells built by `make cells`. Scripts were throw-away
(build/prof/, not committed); the numbers below are what they printed.

## Profile (current bench, `views/characterize.py` unchanged)

* slewlab_voter_38 at tt_025C_1v80, 3 arcs x 49 points: **393 CPU-s** (512 s wall on the shared
  machine; the 940 s of `paths.LIBERTY_PENDING` was not reproduced here).
* Netlist: 763 R, 535 C, 54 devices; **817 circuit equations** (inv_1: a few tens). (The
  extraction of that time; today's R+C extraction: 742 R, 568 C, 54 devices.)
* Step count is set by the largest-step rule, not by ngspice's error control:
  `tmax = min(max(ramp/20, 1 ps), 20 ps, max(1 ps, (0.01 + 10 load/drive)/10 ns))` holds for
  the whole window, so small-slew rows keep 1-2 ps steps through a window of up to
  2 x (ramp + 0.5 + 60 load/drive) = 21.5 ns. Lower bound 2 x half / tmax summed over the grid:
  **100 k time points per arc** (row slew 0.01 ns alone 40 k; point (0,6) 21.4 k).
  Measured at point (0,6): 21 507 accepted points (bound 21 433), 0 rejected, 2.07 Newton
  iterations per point.
* Per time point the voter costs ~1 ms (Sparse 1.3): matrix factor 42 %, device/matrix load
  39 %, solve 7 %. inv_1 costs ~25 us per point on the same step schedule (its step counts are
  the same: the window and tmax depend only on slew and load/drive), hence 2.4 s a corner.
  The voter's cost is (same steps) x (40x per step) x (3 arcs).

## Levers measured

| lever | voter tt CPU-s | effect on numbers |
|---|---|---|
| none (today) | 393 | - |
| KLU solver (`.option klu`, ngspice-45 is built with it) | ~1.4-1.6x less per point (factor 10.1 -> 5.6 s at point (0,6)) | inv_1, nand2_1 tt: every table value identical; leakage (op point) up to 0.16 % |
| KLU + tmax without the ramp term (load term only) | **106** (3.7x) | voter: delay <= 0.2 %, transition <= 0.53 %, energy <= 0.9 % of the table scale. Small cells: delay up to 0.93 %, transition up to 2.0 %, energy several % of scale |
| the same + the input ramp cut into 20 collinear PWL segments (breakpoints keep ramp/20 steps on the ramp only) | 128 (3.1x); vs today on the voter: delay <= 0.12 %, transition <= 0.54 %, energy <= 1.0 % of scale | inv_1/nand2_1 vs a 5x finer reference: delay/transition error as the current bench (0.04-1.0 % vs 0.03-0.8 %), energy error worse (up to 2.6 % of scale vs 0.5 %) |
| LTE only (20 ps cap) | - | transitions off by up to 20 %: rejected |
| `extresist tolerance` 0.1 ... 1000 | - | no effect on the voter's network (765 R at every value): no lever |

Reference for accuracy: the current bench with `TMAX_SCALE = 0.2`. Against it the current bench
itself is off by up to 0.14 % (inv_1 delay), 0.67 % (nand2_1 cell_fall), 0.82 % (transitions).

## Not done yet

No bench change reached 10x with accuracy equal to today's, so nothing in
`views/characterize.py` is changed, the voter stays in `paths.LIBERTY_PENDING`, the Liberty files
and the block are unchanged. The remaining cost is the step schedule: ~270 steps per edge would
be needed for 10x; the output edge needs ~trans/10 steps only while it moves, but where it moves
is not known before the run (the chain's delay). Next: a breakpoint schedule (collinear PWL
corners) dense only around the expected output edge from a first coarse run, or per-point
windows and step caps from the tables of a previous run, each checked against the fine reference
on several cells before the files are regenerated.

## Issue 18: step marks (what `views/characterize.py` does now)

The fine step is needed near each input edge only: through the ramp (the input's own
breakpoints do not hold it there) and while the cell's inner stages switch, where the supply
current that the energy integrates changes fastest. A PWL voltage source on a node of its own
(`Vmarks`, nothing connected) gets a corner at each "step mark": ngspice lands a time point on
every corner and takes the next step at most a tenth of the gap to the next one. Marks every
5 fine steps (fine = ramp/20, at least 1 ps) through each ramp, then gaps growing 1.5x a mark
until a tenth of a gap reaches the largest step, which keeps only its load term
(`min(20 ps, max(1 ps, (0.01 + 10 load/drive)/10 ns))`). Where the fine step is not below
the largest one (slow ramps), there are no marks and the transient is the old one.

Measured on this machine (AMD EPYC, 8 jobs), CPU s of the ngspice children:

| | old bench | step marks |
|---|---|---|
| the three combinational Liberty files (`slewlab liberty`) | 1733 | 812 |

Accuracy against a 4x finer step everywhere (the old rule's step divided by 4; inv_1, nand2_1,
nor2_1, buf_1, maj3_1, inv_32 at tt), largest error over every table entry: delay 2.27 % (old
bench 2.27 %, the same 7.4 ps entry of inv_32), transition 0.90 % (0.94 %), pin capacitance
0.20 % (0.26 %), internal energy 1.9 % of the table's largest value (1.1 %). Against a 16x
finer step (buf_1, maj3_1): delay 0.31 % (0.14 %), transition 0.81 % (0.81 %), energy 0.80 %
(0.63 %), capacitance 0.13 % (0.26 %). The regenerated files against the old ones, every cell
and corner: delay <= 0.56 %, transition <= 1.25 %, capacitance <= 0.22 %, energy <= 2.7 % of
a table's largest value (99 % of entries <= 0.9 %). Without the marks (the same largest step)
the energies move by up to 16 % (buf_1, slew 0.024 ns, 70 fF): `tests/test_liberty.py::
test_step_marks_hold_the_fine_step_near_each_edge` shows both.

Tried and not taken (same session): a coarser largest step alone (energies off by up to 21 %
of a table's scale); each edge its own transient from the DC state, or the second edge started
once the output had settled (each halted by `stop when`): 1.2-1.6x less CPU, but the cell's
inner nodes then start the next edge elsewhere than after the old dwell, which moved delays of
nor2_1 by 5 % and energies of maj3_1 by 21 %.
