# Lab 6: the voted flip-flop — DICE master-slave flip-flops and a majority gate

## Goal

Build an edge-triggered flip-flop that no single strike on any storage node changes, at
any phase of the clock: three DICE flip-flops on one D and one clock, their outputs voted
by lab 3's majority gate. Measure that claim instead of assuming it, compare the cost
(transistors, area, clock-to-Q) with the library's plain flip-flop and two references, and
grade your own layout.

## Theory

**The plain flip-flop** (`slewlab_dff_1`, 30 transistors): lab 5's latch `slewlab_dlat_1`
twice, the master open while CLK = 0 (its gate from `slewlab_inv_1`'s ckb), the slave while
CLK = 1, assembled from those library cells. Each holding latch has lab 5's critical charge;
while the master is open it is driven by D and recovers.

**The DICE flip-flop** (`slewlab_dicedff_1`, 58 transistors): master MX0..MX3 and slave
SX0..SX3 are lab 5's DICE cells. Each slave node is written from its *own* master node
(SXi from MX(i+1) through a clocked inverter), so that a strike on one master node while
the slave is open reaches one slave node only, which the slave's DICE shrugs off. A
single strike on any storage node leaves it holding its state.

**Why vote three of them** (`slewlab_tmrdff_1`, three `slewlab_dicedff_1` and
`slewlab_maj3_1`): a DICE survives single-node strikes but not node pairs (lab 5), and a
strike on the node that drives Q (SX1, or the output inverter) still passes a glitch to Q
while the current flows. With three copies and a majority gate, the copy that was hit is
out-voted: Q does not move even while the struck node is pulled away, and a copy upset by
a pair strike is rewritten at the next clock edge (every copy captures D every cycle: the
arrangement scrubs itself). The alternatives: voting inside one flip-flop (three master
latches voted into the slave) saves area but leaves the voter and the slave as single
points; a voter feeding back into each copy corrects it at once but puts the voter in the
storage loop. The chosen arrangement keeps each copy a library cell and the voter outside
every storage loop; what it does not cover is a strike on the voter itself (a glitch of
one gate delay on Q) and a clock or D glitch, which all three copies capture alike.

Cost: 3 x 58 + 12 = 186 transistors against 30, and the voter's delay on top of the DICE
flip-flop's clock-to-Q.

## Tasks

1. Run `slewlab lab-report lab6_voted_ff` (about 10 minutes with one ngspice process, SLEWLAB_JOBS=1; default 3) and read
   `labs/lab6_voted_ff/report.md`: the critical charges of the plain and the DICE flip-flop
   (clock held high and low), the voted flip-flop's sweep (a strike of 300 fC on each of its
   24 storage nodes, D at 0 and at 1, at 7 phases of the clock around and between edges: Q
   must never cross VDD/2), clock-edge capture at tt and ss, and the timing and area table.
2. Explain why a strike on SX1 of a lone DICE flip-flop glitches its Q but does not change
   the stored state, and why the voted Q does not glitch at all.
3. Compare the area with the plain flip-flop, the kit's `sky130_fd_sc_hd__dfxtp_1` and
   sky130RHBDlib's TMRDFFQX1 (76.59 x 7.40 um, 3.57x its DFFX1). What does the tall row
   template cost or save here?
4. Draw `slewlab_tmrdff_1` (you may place three `slewlab_dicedff_1` and one `slewlab_maj3_1`
   and route between them), pins CLK, D, Q, VPWR, VGND, and **label the storage nets
   as the reference names them**: `XFA.MX0` ... `XFC.SX3` are the nets MX0..SX3 inside the
   sub-cells XFA, XFB, XFC (see `cells/slewlab_tmrdff_1/slewlab_tmrdff_1.seq.toml`). At
   over 29.08 um it is wider than two taps may be apart: make it *self-tapped* like the
   reference (taps inside, every stretch within 14.54 um of one: the copies of
   `slewlab_dicedff_1` bring two each), which ties the wells to the rails, hence no VPB/VNB.
5. Grade it: `slewlab grade lab6_voted_ff my_tmrdff.gds [--json out.json]` (the reference
   takes about 1.6 minutes with two ngspice processes, 168 CPU s, most of it the 96 strikes).

## What the grader checks

| check | how | pass |
|---|---|---|
| drc | Magic `drc(full)`, the cell between two `slewlab_tap` cells | zero errors |
| lvs | extraction against `slewlab_tmrdff_1.spice` (with its sub-cells), netgen | "match uniquely", no property errors |
| drc-array | Magic `drc(full)`, a 3-row abutment array | zero errors |
| upset | R+C extraction at tt: one 300 fC strike on each storage net, D at 0 and 1, clock high and clock low (phases 0.25 and 0.75 of the period after a rising edge; the report's sweep adds the edges) | Q never crosses VDD/2 from the strike until it has died away, and ends right |
| clk2q | the capture bench at tt (every step right), then clock-to-Q of your cell and of the reference in the same bench | clock-to-Q of each edge of Q (rise and fall) at most 10 % above the reference's for that edge |

Exit codes as in lab 1.

## The benches

`src/slewlab/seq/`: `states.py` (`sweep_cases`: a running clock, D held, the strike at a
phase of the period), `hardness.py` (`voted_sweep`), `capture.py`; the timing in
`views/slewlab_seq__<corner>.lib` (`slewlab liberty-seq`): setup and hold against the rising
edge (the kit's criterion: the clock-to-Q delay grows by 10 %), clock-to-Q tables, minimum
pulse width high and low, clock and D pin energy, leakage per (CLK, D, Q) state.

The voted flip-flop's layout is assembled (`cells/slewlab_tmrdff_1/assembly.toml`): three
`slewlab_dicedff_1` and `slewlab_maj3_1` in one row, D, CLK and the first copy's output on
met3 bridges over the row (three nets cross the middle copy whatever the order); its
storage nets labelled with the schematic's instance paths (`XFA.MX0`), so the benches name
the same nodes on the hierarchical schematic and on the flat extraction. The report's
strikes run on the cells' C-only extraction, its captures on the R+C extraction.
