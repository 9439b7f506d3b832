# Lab 5: the DICE latch — critical charge, and the node pairs that must be apart

## Goal

Measure how much charge it takes to upset an ordinary latch, show that a dual-interlocked
storage cell (DICE) holds its state against any single-node strike of at least ten times
that charge, find which node *pairs* still upset it, and draw a DICE latch that keeps
those pairs apart. Then grade it.

## Theory

A particle crossing a reverse-biased drain junction leaves a column of charge that the
junction collects in a few hundred picoseconds. Circuit simulators model it as a current
pulse out of the struck node (a drain at 1, an n-diffusion hit) or into it (a drain at 0, a
p-diffusion hit), a double exponential

    I(t) = I0 (exp(-t / tau_fall) - exp(-t / tau_rise)),   Q = I0 (tau_fall - tau_rise).

This lab uses tau_rise = 20 ps and tau_fall = 200 ps (`strike_ps` in `lab.toml`; the rise is
the default of ngspice's `seegen` model). Each bench integrates the current it injected and
checks it against the charge it asked for (within 2 %).

**Ordinary latch** (`slewlab_dlat_1`, 14 transistors): a clocked inverter writes node M
(= !D) while GATE = 1; an inverter makes S (= D) and a second clocked inverter feeds S back
into M while GATE = 0. Both storage nodes are driven by one device each while the latch
holds: a strike that moves one of them past the switching point of the inverter it drives
is amplified by the loop and the latch flips. The smallest charge that does so is the
node's **critical charge**. While the gate is open the input drives M and the latch
recovers from any strike (it follows D again).

**DICE** (`slewlab_dicelat_1`, 32 transistors): four storage nodes X0..X3 hold D, !D, D, !D.
Node Xi is pulled up by a pfet gated from X(i-1) and down by an nfet gated from X(i+1)
(indices mod 4). Check on paper with X0 = 1, X1 = 0, X2 = 1, X3 = 0: pull X0 down and X1's
pfet turns on (X1 fights its own nfet, which X2 keeps on) and X3's nfet turns off (X3 floats
at 0 and keeps its value). X0's pfet, gated by the unchanged X3, restores X0 when the pulse
ends. No single node can change two others, so no single-node strike flips the cell. Two
nodes can: strike X0 and X2 together (both 1) and X1 and X3 both lose their pull-downs and
gain their pull-ups. Which pairs, and from which charge on, is what you measure.

Writing a DICE takes all four nodes: each node has its own clocked-inverter writer (n 2x, so
that it overpowers the 1x core pfet; a node is written low first and the loop then pulls
the other nodes round). Q is buffered from X1. (Four access nfets, the smallest DICE latch,
are not enough: an nfet passes a 1 only up to VDD - Vt, and a 0 through a library driver and
an access nfet in series does not overpower the core pfet, so such a latch is not written
from a 1x inverter.)

## Tasks

1. Run `slewlab lab-report lab5_dice_latch` (under 3 minutes with one ngspice process, SLEWLAB_JOBS=1; default 3) and read
   `labs/lab5_dice_latch/report.md`: the ordinary latch's critical charge per node, stored
   value and gate state, at tt and ss; the DICE's single-node strikes up to 1000 fC; the
   pair strikes. Explain from the schematic why the ordinary latch's M holding 1 is more
   fragile than S holding 1, and why it cannot be upset while the gate is open.
2. Which DICE node pairs upset it, and which need the most charge? Why do the adjacent
   pairs (X0+X1 ...) upset it only for one of the two stored values? (Hint: follow which of
   the two struck nodes is pulled to the level it would have after a flip.)
3. The generator places the cell from `cells/slewlab_dicelat_1/slewlab_dicelat_1.place.toml`:
   `apart = [["X0","X1"], ...]` lists the nets whose drain diffusions must be far apart. Check
   that the list matches your answer to 2 (the report says whether it does). In the layout,
   a pair's distance is what decides whether one particle track can reach both: report the
   distance between the diffusions of each pair and the best the cell's width allows.
4. Draw `slewlab_dicelat_1` (`cells/slewlab_dicelat_1/slewlab_dicelat_1.spice`) on the template
   (see lab 1): pins D, GATE, Q, VPWR, VGND, VPB, VNB, and **label the four storage nets X0,
   X1, X2, X3** (li1 or met1 labels on the nets): the upset check strikes the nets by these
   names. Keep the pairs of task 2 apart.
5. Grade it: `slewlab grade lab5_dice_latch my_dicelat.gds [--cell NAME] [--json out.json]`.

## What the grader checks

| check | how | pass |
|---|---|---|
| drc | Magic `drc(full)`, your cell between two `slewlab_tap` cells | zero errors (rule and box listed) |
| lvs | extraction against `slewlab_dicelat_1.spice`, netgen | "match uniquely", pins where they belong, no property errors |
| drc-array | Magic `drc(full)`, a 3-row abutment array (rows flipped, the cell mirrored next to itself) | zero errors |
| upset | R+C extraction, ngspice at tt: a 400 fC strike (20/200 ps) on each labelled storage net alone, stored value 0 and 1, gate closed and open (16 strikes) | no strike changes any storage net or Q once it has died away |
| clk2q | R+C extraction at tt: the capture bench (D and GATE through every transparent/hold step, Q within 10 % of the rails at each step's end), then gate-to-Q of your cell and of the reference in the same bench (50 ps gate slew, 10 fF on Q) | every step right; gate-to-Q of each edge of Q (rise and fall) at most 10 % above the reference's for that edge |

400 fC is more than ten times the ordinary latch's smallest critical charge (28.1 fC at tt on
its R+C extraction, `report.md`). Exit codes as in lab 1: 0 pass, 1 a check failed, 2 usage, 3..9 bad input
or set-up, one line each; a cell whose storage nets are not labelled fails `upset` with a
message naming the missing net.

## The benches

`src/slewlab/seq/`: `strike.py` (the current source and its charge), `states.py` (the
waveforms that leave the latch holding a value), `upset.py` (the ladder-and-bisection
search run inside ngspice: charges 1 x 1.5^k fC up to 1000 fC until the cell is upset,
then 7 bisection steps), `capture.py` (clock-edge capture), `hardness.py` (per-node and
per-pair critical charges). An upset is judged after the pulse has died away (the storage
nodes and Q on the other side of VDD/2 than without the strike), not on the transient
glitch while the current flows. `slewlab liberty-seq` writes the latches' timing
(setup and hold against the closing edge, gate-to-Q, D-to-Q, minimum pulse width) to
`views/slewlab_seq__<corner>.lib`.

Planted faults (tests/test_seq_sim.py, made by script from the reference, `seq/faults.py`):
a DICE with X0 cut between its p and n drains (LVS: net counts differ; upset: strikes flip
it) and the DICE latch with D and GATE swapped (LVS: pin mismatch; capture fails). While the
DICE layout is pending (`paths.LAYOUT_PENDING`: the generator does not route it yet) they are
made from the schematic; the layout versions (`cut_node_gds`, `swap_labels_gds`) act on the
ordinary latch's layout (tests/test_seq_layout.py).
