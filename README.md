# slewlab

Graded SKY130 layout labs that teach logical-effort sizing on radiation-hardened cells.
A tall row template, a generator that places and routes each cell from a hand-written
schematic with a solver, a verified library of row cells with its views, six labs with an
automatic grader, and a block that every cell is placed and routed in.

## Two commands (fresh machine of the `chip` kind)

```
make          # venv + Python deps, generate every cell, verify it, print the summary table
make test     # venv + Python deps, generate every cell, run the test suite (CI runs this)
```

The tools are used where they lie: `$PDK_ROOT/sky130A` (the kit, its magicrc, netgen setup,
KLayout deck and ngspice models), `magic`, `netgen`, `klayout`, `ngspice`, `iverilog`.
The kit and its OpenROAD-flow-scripts platform are named in one place, `src/slewlab/tech.py`
(`KIT`, `FLOW_PLATFORM`); `src/slewlab/kit.py` makes every path the code opens under
`$PDK_ROOT` or `$FLOW_HOME` and fails with a one-line error when the kit, the platform (one
whose tech LEF is a cell library of the kit) or the file is not there. `tests/test_kit.py`
checks positively that every tracked file and every deck, script and command line the project
writes for a tool names only that kit, its platform or the project's own, in the forms
`slewlab.kit.references` reads (paths under either root, `/<kit>/libs.ref|libs.tech`,
`platforms/<name>`, `PLATFORM`/`PDK`/`PROCESS` settings, Magic's `tech` line, `tech load`,
`-T` and `technology:`, `<name>.magicrc`/`_setup.tcl`/`_mr.drc`/`.lyp`/`.lyt`, a KLayout
technology's name, ngspice `.lib`/`.include` paths), that each path under either root exists,
and that no other module reads those variables or spells the kit's name in code. It cannot
see a process or foundry named in running prose outside those forms: such a name in a page or
comment is left to review.
Python dependencies are pinned in `requirements.txt` and installed into `.venv`.
Every OpenROAD process runs with jemalloc preloaded (Debian's `libjemalloc2`,
`/usr/lib/x86_64-linux-gnu/libjemalloc.so.2`; `make setup` installs it with apt-get when the
file is absent, and without it every OpenROAD use stops with a one-line error rather than run
slowly): OpenROAD's pin access and detailed route spend about 45 % of their CPU in glibc's
malloc/free (perf: `drt::FlexGCWorker`). One place starts them so (`verify/tools.py`
`tool_env`: the pin-access probe, the bench route, the LEF check, the block's export; for
ORFS an `openroad` wrapper given as `OPENROAD_EXE`, so that make, yosys, KLayout and Python
keep glibc's malloc, where jemalloc's start-up, about 3 ms a process, only costs). Measured
(issue 18) on one core a process, glibc -> jemalloc, the runs side by side on a machine of
the `chip` kind (`lscpu`: AMD EPYC) with other jobs (load average 5-11): the pin-access
probe of our LEF, its 12 OpenROAD runs, 690 -> 467 CPU s (a self-tapped cell mirrored,
FN or S, 109-131 -> 75-87 s; unmirrored 33-38 -> 22-27 s; the other cells together 17-18 ->
11-14 s a run), every `SLEWLAB_AP` line the same in all 12; the bench route 79.9 -> 55.4 CPU s,
the routed DEF and DRC report byte for byte the same; ORFS with `NUM_CORES=1`, ours from
synthesis to the detailed route 176 -> 124 CPU s (global route with its pin access 103 ->
63, detailed route 28 -> 19, from ORFS's logs), the kit's whole flow 87 -> 80 (with the
preload on make itself 90: every start-up pays it), `1_2_yosys.v`, `5_1_grt.odb`,
`6_final.def`, `6_final.v` and the export's netlist byte for byte the same on both
platforms and `6_final.gds` too but for its header's dates (geometry of all 43 cells equal);
the LEF check 0.19 and the export 0.21 CPU s either way (kept, so that no OpenROAD process is
left out). OpenSTA (`sta`: a block corner 0.12-0.17 -> 0.12 CPU s, nothing to gain) and ngspice (no faster with it) run without it.
Generated files (GDS, extraction, reports of runs) go to `build/` and are never committed.

## The flow, in folders

| step | where |
|---|---|
| template (height, site, rails, wells, tracks) | `src/slewlab/template.py`, `docs/template.md` |
| SKY130 layers and rules used | `src/slewlab/tech.py` |
| cell sources: hand schematic + Verilog model, one folder a cell | `cells/<cell>/<cell>.spice`, `.v`, `report.md` |
| generator: fold devices into fingers and pair them into gate columns (`fingers.py`), order and orient the columns (CP-SAT, `place.py`), the fixed geometry of a placement (`layout.py`), gate contacts and straps (`gates.py`), the routing grid (`grid.py`), a first routing by negotiated congestion (`pathfind.py`), the routing model and its solve (CP-SAT, `route.py`), drawing (gdstk, `draw.py`), one cell end to end (`build.py`); assembled cells (`assemble.py`), their taps when self-tapped (`selftap.py`) and met3 bridges (`bridge.py`); cells of 16 devices and more that have no assembly.toml: clustered (`cluster.py`, below) | `src/slewlab/generator/` |
| placement as users do it: between taps, abutment arrays, staggered rows (taps and fillers offset row to row), the grader's arrangements | `src/slewlab/generator/arrange.py` |
| verification: Magic DRC, KLayout deck, netgen LVS, ngspice | `src/slewlab/verify/` |
| port order of every cell (issue 29): inputs, VGND VNB VPB VPWR, outputs (the kit's), inputs and outputs as the Verilog model declares them; the hand schematics and `views/slewlab.spice`, the Verilog models' headers and `views/slewlab.v`, the LEF's PINs, the generated pin labels and so Magic's extraction all take it. netgen pairs the top cells' pins by name (two ports swapped in a `.subckt` line: "Cell pin lists are equivalent."), so `lvs()` itself fails a schematic whose `.subckt` line is not the cell's interface and an extraction whose order differs from it ("port order differs: ..."). CI: `shared/cases/c-3` on every logic cell (a cell whose model has an output; not slewlab_tmrdff_1, whose schematic is hierarchical and which c-3 refuses: `tests/test_damage.py` swaps its ports), damaged copies (every pair of nand2_1's ports swapped in the schematic, four pairs in the extraction, W and L x1.014 fail and x1.006 pass: netgen's tolerance is 1 %) | `src/slewlab/ports.py`, `src/slewlab/verify/lvs.py`, `tests/test_ports.py`, `tests/test_damage.py` |
| command line | `slewlab build [CELL...] [-j N] [--no-verify]`, `slewlab template-png OUT.png`, `slewlab render CELL OUT.png [--kit KITCELL\|none]` (a built cell beside the kit's cell of the same function, PNG, never committed) |
| LEF view (SITE `slewlab_tall` + one MACRO a cell, Magic `lef write -pinonly`; each signal PIN's port is its li1 and met1: all of it in a generated cell; one piece of it where the pin spans sub-cells joined only through met2 or met3, the piece with the most free via crossings, the other pieces OBS: `views/lef_ports.py`, `docs/template.md`), committed | `views/slewlab.lef`, `src/slewlab/views/{lef,lef_ports}.py`, `slewlab lef [--out FILE]` / `make lef` |
| corners: one table (process section, temperature, VDD; Liberty names derived): tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 | `src/slewlab/corners.py` (a fourth corner is one line) |
| parasitic extraction (`magic.extract` mode `rc`): Magic's resistance network (extresist, top cell selected: every net split, not only the labelled ones) with each pair of nets given the capacitance of the C-only extraction of the same layout, because extresist counts every coupling capacitor twice (it also adds it to both nets' substrate capacitance; Magic issue 550) and drops the coupling of nets it splits to internal nets; a layout with no devices (tap, fill) keeps its C-only netlist (extresist segfaults on `slewlab_tap`). Checked on every cell by `shared/cases/c-2` in the suite (each net within 2 % or 0.005 fF). Effect on the tt tables: inv_1 (3.137 -> 2.125 fF in all), nand2_1, nor2_1 up to 1.5 ps faster at small loads (the near-zero entries of slow inputs change most); buf_1 and maj3_1 up to 9.1 % and 7.1 % slower: their input regains its Miller coupling to the internal stage's output (buf_1 A: 0.245 fF) that Magic had moved to the substrate | `src/slewlab/verify/{magic,parasitics}.py`, `tests/test_parasitics.py` |
| Liberty views (NLDM 7x7, ngspice on the R+C extraction, every corner; max_capacitance = the load at which the output transition reaches max_transition at the slowest corner), committed | `views/slewlab__<corner>.lib`, `src/slewlab/views/{characterize,liberty,limits,libcheck}.py`, `slewlab liberty [-j N]` |
| sequential cells: found from their Verilog model; characterised by `slewlab.views.characterize_seq` when present, else skipped with a message (left out of the Liberty files) | `src/slewlab/views/sequential.py` |
| library views: Verilog models (Yosys, Icarus), the hand schematics as one SPICE library, the library GDS (build/, never committed) | `views/slewlab.v`, `views/slewlab.spice`, `build/slewlab.gds`, `src/slewlab/views/{library,viewcheck}.py` |
| every view in one command | `slewlab views [-j N] [--only verilog,spice,gds,lef,liberty]` / `make views` |
| comparison with sky130_fd_sc_hd (same benches, kit cell extracted at run time into `build/`; lab 1's tau, p_inv and Cin per um of gate width on every inverter pair) | `docs/compare_kit.md`, `src/slewlab/views/{compare,compare_lab1}.py`, `slewlab compare [-j N]` |
| routability by OpenROAD: pin access per pin (all orientations), dense block routed, ours and the kit's | `docs/routability.md`, `src/slewlab/verify/{routability,pin_access,placed_design,route_run}.py`, `slewlab pin-access [--lib kit] [--lef F]`, `slewlab routability [--lib ours\|kit\|both] [--report] [--png OUT]` |

## The cells

`slewlab_inv_{1,2,4,8}`, `slewlab_buf_{1,2,4,8}`, `slewlab_nand2_{1,2}`, `slewlab_nor2_{1,2}`,
`slewlab_dlat_1`, `slewlab_voter_38`,
`slewlab_buf_16`, `slewlab_tiehi`, `slewlab_tielo`, `slewlab_tap`, `slewlab_fill_{1,2,4,8}`;
for labs 3 and 4 `slewlab_maj3_{1,2}` (mirror MAJ3 + output inverter) and `slewlab_inv_{16,32}`
(the voter chain's high drives); for labs 5 and 6 `slewlab_dicelat_1`, `slewlab_dff_1`,
`slewlab_dicedff_1` and `slewlab_tmrdff_1` (below). 1x = n 0.54 / p 1.08 um (2:1); NAND2 has 2x series n, NOR2 2x
series p (textbook sizing for the inverter's drive). Devices: `sky130_fd_pr__nfet_01v8` and
`sky130_fd_pr__pfet_01v8_hvt` only. Each cell folder holds `report.md` (size, diffusion
breaks, placement/routing optimality or gap, met1 fraction, via access points per pin),
regenerated by the build. The cells without devices are not held by LVS but by their
extraction (`tests/test_cells.py`): `slewlab_tap` has 0 devices and two ports, VPWR merged
into VPB and VGND into VNB (what a tap is for; netgen against its hand schematic's four
ports fails, so no LVS of the tap alone is run), `slewlab_fill_*` 0 devices and the four
ports apart.

`slewlab_voter_38` (lab 4's reference: the mirror MAJ3 and its N = 4 chain, 2x, 9x, 38x) is
*assembled* (`cells/slewlab_voter_38/assembly.toml`, `src/slewlab/generator/assemble.py`):
slewlab_maj3_2, inv_8, inv_1, inv_4, inv_2 and inv_32 abutted in a row, the three nets between
them on met1 trunks on free tracks, LVS against the flat hand schematic. The assembler picks
every net's track (and its landing on each pin, on the trunk or by a met2 drop to a crossing on
another row) and every sub-cell's orientation together in one CP-SAT model (conflicts as
cliques of shapes, least wire length; deterministic, optimal or gap reported); a net that
cannot be placed is named in a one-line error. Sub-cells' storage labels are renamed
(`nodes` in assembly.toml) and the assembly's own nets labelled. `slewlab_dff_1` is assembled
too (below). The voter is built, verified (DRC, LVS, extracted simulation at every corner)
and in the LEF and the Liberty at every corner (its R+C extraction, 742 R and 54 devices,
takes about 320 s a corner on one core with the KLU solver; profile in
`docs/voter_liberty_profile.md`). The block uses every cell of the LEF (every CORE macro,
counted on its routed netlist against `views/slewlab.lef`), given to the flow with its
Liberty at every corner (`block.checks.block_cells`: the voter on `vote_out`; the latches
and flip-flops from `views/slewlab_seq__<corner>.lib`). `slewlab_dlat_1`
(the ordinary latch of lab 5) is generated like the logic cells.

`slewlab_dicedff_1` and `slewlab_tmrdff_1` are *self-tapped* (`paths.SELF_TAPPED`): wider
than two taps may be apart (`template.MAX_TAP_PITCH`, 29.08 um), they hold `slewlab_tap`
sub-cells of their own, so that every stretch of the cell lies within `template.TAP_REACH`
(= MAX_TAP_PITCH / 2, 14.54 um) of one of its own taps: Magic drc(full) and the kit's KLayout
deck are clean with the cell between taps and in an array of copies (rows flipped, mirrored)
with no tap outside it, and its end taps serve its neighbours for what is left of the
reach. The assembler places the taps (`generator/selftap.py`) on sub-cell boundaries: the
fewest, then the smallest end margin, checked in both orientations of sub-cells that bring
taps of their own. The taps join the nwell to VPWR and the substrate to VGND inside the
cell, so its ports are the signal pins, VPWR and VGND only: the hand schematics, the LEF and
the Liberty have no VPB/VNB for them (`paths.power_ports`), and LVS matches the extraction,
where VPB is VPWR and VNB VGND. `build/cells/<cell>/build.json` lists the tap cells (x, nm)
and the cell's report their edge margins.

- `slewlab_dicedff_1` (`cells/slewlab_dicedff_1/assembly.toml`: the DICE latch's parts for its
  16 nodes and five inv_1, wires with their pin-end pads along the trunks, `pin_pads =
  "along"`) with two taps: 89 sites (40.94 um), taps at 5.98 and 34.04 um, 5.98 / 6.44 um
  from the edges (a neighbour keeps 8.10 um of reach), 27.60 um apart. Two taps rather than
  ends + middle: one site less, and the balanced margins leave the neighbours most of the
  reach; a tap at each end would have served them fully at one more site.
- `slewlab_tmrdff_1` (`cells/slewlab_tmrdff_1/assembly.toml`): three built `slewlab_dicedff_1`
  and `slewlab_maj3_1` in a row, 274 sites (126.04 um); the copies' six taps cover the voter
  too (no tap added). Three nets cross the middle copy whatever the order (D and CLK on to
  the copy beyond it, one copy's output to the voter), and over a copy only met1 row 14 stays
  free end to end (with its own wires kept to rows 1-11 the flip-flop found no routing), so
  D, CLK and qa run on *met3 bridges* (`over = [...]`, `generator/bridge.py`): a stack per
  pin (mcon or a via1 onto the copy's own port wire, met2 up its met2 track, via2) to one
  met3 track each, placed after the met1 assignment; qb and qc are met1 trunks. A net with
  no clear stack at some pin is named in a one-line error. The bridges are OBS in the LEF
  (met3, three tracks over part of the cell).
  It is in the LEF, the sequential Liberty, lab 6, the pin-access probe and the block. With a
  LEF PORT of all of its pin metal (CLK and D the li1 and met1 of three flip-flops, 192 and
  171 rectangles) OpenROAD's pin-access pattern search (FlexPA genPatterns: a DRC check per
  pair of access points of neighbouring pins, against the cell's shapes between them) did
  not finish one instance within the probe's 10 minutes nor in 17 minutes of the block's
  global route. Its pins are pieces joined only through met2 and the met3 bridges, and a
  PORT is one piece (`views/lef_ports.py`, for every cell: the piece with the most free via
  crossings, the cell's PORTs as close together as that allows; the other pieces OBS):
  D is the met1 trunk of the copy beside the voter (7 rectangles), CLK that copy's clock
  piece (56), Q the voter's output (21); the layout is unchanged. OpenROAD finds 17, 26 and
  6 via access points on crossings for them in every orientation (`docs/routability.md`); a
  probe of the cell alone takes 37 s (N), 106 s (FN), 36 s (FS), 105 s (S) on one core, a
  machine with other jobs (`slewlab_dicedff_1`, its pins one piece each too: 34, 97, 32, 88 s);
  in the block it is placed FIXED and routed (`block/report.md`).

The DICE latch
`slewlab_dicelat_1` is the 32-transistor design (a clocked-inverter writer on each node, n 2x,
and two clock inverters): a 16-transistor DICE written through four access nfets was tried and
dropped, because it cannot be written from a library driver (behind a 1x inverter it fails the
clock-edge capture at every corner, behind 4x still at ff) and so neither can the slave of a
flip-flop built from it. The flat generator does not route it; it is assembled
(`cells/slewlab_dicelat_1/assembly.toml`) from two li1-only parts per storage node
(`slewlab_dicewn_1`: the writer's n stack and the keeper nfet; `slewlab_dicewp_1`: the p stack
and the keeper pfet) and four inv_1 (data, output, one clock inverter beside each pair of p
halves: a single gn along the whole row found no track), 48 sites, built and verified like
the other cells, in the LEF and the sequential Liberty (on its R+C extraction).

## Sequential cells (labs 5 and 6)

`slewlab_dlat_1` (latch, 14 transistors), `slewlab_dicelat_1` (DICE latch, 32, assembled), `slewlab_dff_1`
(flip-flop, 30: inv_1 and two dlat_1, assembled), `slewlab_dicedff_1` (DICE master-slave
flip-flop, 58) and `slewlab_tmrdff_1`
(three DICE flip-flops voted by `slewlab_maj3_1`, hierarchical schematic). Each folder adds
`<cell>.seq.toml` (clock, latch or flip-flop, storage nodes) and, for the DICE cells,
`<cell>.place.toml` (`apart = [[net, net], ...]`: storage nets whose drain diffusions the
generator must place apart: `generator/apart.py` keeps the diffusions one strike could upset
together, by the nodes' stored levels, in disjoint stretches of the row and pushes the closest
pair apart; `seq/pairs_layout.py` measures them). `slewlab_dlat_1` is generated flat,
`slewlab_dff_1` assembled from it (inv_1 + two dlat_1); the DICE flip-flop and the voted one are
assembled and self-tapped (above).
Sequential Liberty exists at every corner (tt, ss, ff): `slewlab_dlat_1`, `slewlab_dicelat_1`
and `slewlab_dff_1` characterised on their R+C extraction; the two DICE flip-flops not on R+C
(`views/liberty_seq.NETLIST`), because one transient of the voted flip-flop's R+C netlist
(3007 resistors then; today's R+C extraction of it has 2970 resistors and 186 devices) took
14x as long as on Magic's C-only extraction (27 s against 1.9 s a strike): both on their
C-only extraction. The clock-edge capture of both is checked on R+C at
every corner. `slewlab_dlat_1`, `slewlab_dff_1` and `slewlab_dicelat_1` were regenerated on
the R+C netlists of issue 19 (2836 s on 4 jobs, the three cells at three corners).
`slewlab_dicedff_1` and `slewlab_tmrdff_1` were regenerated on
the current layouts (issue 20: `slewlab_tmrdff_1`'s tables were from its layout one step
earlier) with `slewlab liberty-seq slewlab_dicedff_1 slewlab_tmrdff_1 -j 2`: 7586 s (2 h 6 min)
for both cells at three corners, 12533 CPU s, on a machine shared with other jobs (load
average 10-35 on 8 cores). `slewlab_dicedff_1`'s groups came out as committed to the byte;
`slewlab_tmrdff_1`'s differ from the older layout's in 325-330 numbers a corner, by at most
3.0 % (tt), 2.1 % (ss), 2.3 % (ff) (max_capacitance 0.1122 -> 0.1121 pF).
`slewlab liberty-seq CELL... --corner C` characterises only those cells and corners and keeps
the others' groups of the committed files (max_capacitance is then recomputed from every
corner's file).
No sequential cell is regenerated by the suite: `slewlab_dlat_1` alone takes about 130 CPU s
a corner, the voted flip-flop about an hour a corner. Instead `tests/test_liberty_seq.py`
re-simulates one point of every kind of entry of every cell at every corner, with the
characterisation's own runs on the netlist its tables come from, and compares it within 10 %
(`views/resim_seq.py`): the clock->Q arc and a latch's D->Q arc (cell_rise/fall,
rise/fall_transition, rise/fall_power) between grid points, so that the lookup is checked too;
setup and hold (D rising and falling) and min_pulse_width at a grid point, where the search's
own waveforms and reference run are tried 10 % above the entry (the cell must work) and 10 %
below it (it must fail), at a 50 ps largest step instead of 5 ps (a full search at 50 ps came
out within one bisection step, <= 1.7 %, of every committed threshold tried); the clock and D
pins' energies and capacitances at a grid slew; two leakage states a corner (every state of a
latch, six of a flip-flop's eight over the three corners); cell_leakage_power and capacitance
against the file's own states and edges, the area against the layout. This costs 130-210 CPU s
for the 15 cells and corners (one session fixture, 1-2 ngspice processes; the spread is the
machine's load, average 7-35 on 8 cores, in eight runs; 77 s on 2 jobs at the lightest), the
voted flip-flop a little more than half of it; the off-grid clock-arc check it replaces took
about 19 CPU s, so the suite gains about 110-190 CPU s, and the damage tests 10 s of Python. Damaged copies of the
committed files fail: every checked entry x2 and /2, setup for hold, issue 20's halved D->Q
table of `slewlab_dlat_1`; a swapped edge (rise table for fall) and a table flattened to its
minimum wherever they move the checked entry beyond the tolerance (74-76 of the 108 swaps and
57-60 of the 90 flattenings of a corner, every one of setup, hold and min_pulse_width among
them; the others leave the entry within 10 % of the simulation: rise and fall capacitances
within 1 % of each other, pin energies nearly flat against slew, clock-to-Q rise and fall of
the DICE flip-flops within 4 %). A damage away from the checked point (one entry of a 7 x 7
table) is not seen.
Leakage per (CLK, D, Q) state is a DC operating point taken from the settled state (the bias
with the storage nodes forced, 20 ns of relaxation, then the DC solve with every node
nodeset): a nodeset on the storage nodes alone let the DICE flip-flop at ff land on a
mid-rail solution of its loops. The relaxation states its largest time step (10 ps): without
it, ngspice took (20 - 19.98 ns) / 50 = 0.4 ps steps from its saving window (60 CPU s a state
of the voted flip-flop, 6 s of the latch; now 4-6 s and 0.7 s, the same leakage to 7 digits).

| what | where |
|---|---|
| strike injection (double exponential, charge integrated), critical charge by ladder + bisection inside ngspice, voted flip-flop sweep, clock-edge capture | `src/slewlab/seq/` |
| sequential Liberty (setup/hold, clock-to-Q, D-to-Q, min pulse width, pin energy, leakage), its re-simulation check | `src/slewlab/views/{characterize_seq,liberty_seq,libcheck_seq,resim_seq}.py`, `slewlab liberty-seq [CELL...] [--corner C] [-j N]` -> `views/slewlab_seq__<corner>.lib` |
| planted faults (cut storage node, swapped D/GATE), netlist and layout versions | `src/slewlab/seq/faults.py` |
| grader checks of labs 5, 6 (array DRC, upset, capture + clock-to-Q) | `src/slewlab/labs/seq_checks.py`, reports `src/slewlab/labs/seq_report.py` |

## Cells of 16 transistors and more: clustered generation (issue 7)

One CP-SAT routing model of a whole 28-40 transistor cell does not finish (the mirror full
adder flat: solver UNKNOWN after 648-1088 s), while a cell of two gate columns routes on li1
in seconds. `build.generate` therefore sends every cell of `cluster.CLUSTER_MIN` (16)
devices or more that is not assembled from an assembly.toml to `generator/cluster.py`; every
smaller cell takes the flat path unchanged (no library cell's layout changes: the library's
cells of 16 devices and more, voter_38, dff_1, dicelat_1, dicedff_1, tmrdff_1, are assembled):

1. partition (CP-SAT, one worker, 10 deterministic seconds): the gate columns into parts of
   at most 2 columns in a row, fingers of one device together; least cost of nets leaving
   their part (a wire each), parts spanned, and the most nets crossing one boundary (tracks);
2. parts: each part a sub-circuit with the nets it shares as ports; parts equal up to net
   names are generated once (place.py, route.py on li1 alone, small budgets, 8 crossings
   wanted per pin so that wires land without drops). A part that li1 alone cannot route (an
   n and a p row whose nets cross, as a transmission gate's two halves do) is split into its
   n and its p devices, two one-row parts; only a one-row part that still fails gets met1;
3. wires (assemble.py's CP-SAT track assignment, orientations chosen with it): one met1
   trunk per net with the pin pads across it; if that does not fit, the nets of three or
   more parts split in two wires that meet on the middle part's pin (a dogleg through its
   li1), pads along, then across; last one trunk per net with pads along (`cluster.WAYS`).

A cell that cannot fit fails with one line naming the constraint: more gate columns than
fit between two taps as parts (`wide: 48 gate columns need at least 72 sites as parts of 2
columns, wider than the 63 sites that fit between two taps (29.08 um, latch-up)`), more
nets across one boundary than the 14 met1 tracks, a device folded into more columns than a
part holds, a part that routes on no layer, or the net the track assignment could not place.
Each cell's report (and build.json) lists every part with its placement and routing gap, the
partition's gap and the track assignment's gap.

The benchmarks (`tests/cases/bench/`, `tests/test_bench_cluster.py`; Magic drc(full) and
KLayout 0 between taps and in an abutment array, LVS match, every pin >= 2 access points;
the full adder, the cheapest with its checks, built twice gives the same GDS bytes). CPU seconds of the generating process
(CP-SAT runs one worker in it, so this is the time on one core), from the test file run on
2 cores (`taskset -c 6,7 pytest -n 2 tests/test_bench_cluster.py`: 359 s for its 8 tests)
while the machine carried a load average of 17-21 on its 8 cores; the same latch build
took 53.6 and 55.4 s CPU in that run (48.1 and 54.8 in an earlier one), so read the
figures as +-15 %:

| benchmark | transistors | parts in the row (distinct) | size | CPU s: partition / parts / wires / total | wall s | gaps |
|---|---|---|---|---|---|---|
| `fa28` mirror full adder | 28 | 7 (5), 11 wires | 21 sites, 9.66 um | 14.3 / 11.2 / 5.7 / 31.2 | 68 | partition 22.0 %; parts: placement optimal, routing <= 3.7 %; tracks optimal |
| `dicelat16` DICE latch, clocked (nfet) input | 16 | 7 (4), 7 wires | 23 sites, 10.58 um | 0.8 / 29.4 / 23.4 / 53.6 | 64 | partition optimal; parts: placement optimal, routing <= 83.6 %; tracks 30.5 % |
| `dff40` DICE master-slave flip-flop, transmission-gate access | 40 | 13 (11), 23 wires (11 nets split in two) | 49 sites, 22.54 um | 10.9 / 78.1 / 46.2 / 135.2 | 197 | partition 70.9 %; parts: placement optimal, routing <= 79.1 %; tracks 27.6 % |

"parts" includes the attempts that did not route (a paired part proven infeasible on li1
before its split: 6.1 s in the latch, 6.3 s in the flip-flop); "wires" includes the way
that did not fit (the flip-flop's one trunk per net, before its split nets with pads
along). Every part routed on li1 alone. The flat path on the same sources: the full adder
16 sites but no routing within 648-1088 s, the latch no routing on 11-13 sites. The
clustered cells are wider (each part boundary is a diffusion break and two edge margins)
but each fits between two taps (63 sites); a transmission gate's n and p halves cannot
share a column pair on li1 (their nets cross), which is why the flip-flop's access devices
sit in one-row parts. Budgets are deterministic (partition 10, part placement 1, part
routing 2, track assignment 20); no result depends on the wall clock. Fragile: with part
routing at 1 the flip-flop's parts came out so that no track assignment fit (net CLK named).

The library's own sequential sources through the same path (measured once, not in the
suite; their library layouts stay assembled from assembly.toml): `slewlab_dicelat_1` (32
transistors, clocked-inverter writers) clusters into 53 sites (its hand assembly: 48), Magic
and KLayout 0 between taps and in an array, LVS match, 128 s CPU (partition 11.4, parts
92.3, wires 24.2); its first build showed 4 KLayout licon.4a errors (a part's npc band
widened down to a gate contact on row 3 over n diffusion licons; Magic does not check it),
now refused per part (`cluster.npc_clear`). `slewlab_dicedff_1` (58 transistors) stops at
once: `53 gate columns need at least 81 sites as parts of 2 columns, wider than the 63
sites that fit between two taps (29.08 um, latch-up)`.

## Labs and the grader

`labs/<lab>/` holds the handout (`handout.md`), the grader configuration and bench
(`lab.toml`, benches in `src/slewlab/labs/bench.py`) and the measured figures (`report.md`).

```
slewlab labs                                   # list the labs
slewlab grade LAB LAYOUT [--cell NAME] [--target nand2|nor2] [--json OUT] [--keep]
slewlab lab-report [LAB...] [--png DIR]        # re-measure the reference cells, rewrite labs/*/report.md
slewlab lab-report lab4_voter --load 2000      # lab 4 at another load (report in build/lab-report/)
```

`grade` takes a GDS or a Magic `.mag` (only read; work happens in `build/grade/`, removed
after the grade unless `--keep`). The cell is flattened (a note says so) and its boundary read
from prBoundary 235/4, areaid.sc 81/4 or the kit's outline 236/0. Checks: the row template
first (origin, height, site grid, rails, nothing outside the boundary but wells and rails; one
line per fault), then Magic `drc(full)` and the kit's KLayout deck (feol, beol, offgrid) on
four arrangements in one run each (between taps, next to a copy, next to its mirror image,
under a flipped row; the failing arrangement is named), netgen LVS against the lab's
reference schematic (device sizes schematic vs layout, swapped pins named; the trainee's
pin labels are first put in the reference's port order, since Magic numbers ports in label
order and LVS holds the port order), and ngspice on
the R+C extraction at tt, the trainee's cell and the reference on the same benches, a small
deck each (g limit one-sided in lab 2, two-sided in lab 3). tau, p and g are fitted over one fanout list (`[bench] fanouts`) in `grade` and
`lab-report` alike. Exit 0 all pass, 1 a check failed, 2 usage; bad input: 3 missing file,
4 not a layout, 5 top cell, 6 missing pins, 7 no placement boundary, 8 Magic cannot extract,
9 set-up, 11 a file or cell name with a space. Plots (`--png`: points, the fitted lines from
h = 0, tau and p marked) need matplotlib (in `requirements.txt`) and are never committed.
Grader cases are made at test time from the built cells by `tests/cases/grader/make_cases.py`.

The limits the handouts state (at most 10 % above the reference: the delay into the fixed
load, the driver's delay into each input, lab 2's g, lab 3's delay and input load, lab 4's
delay and input load, labs 5-6's clock-to-Q of each edge of Q; lab 3's g within 10 % of the
reference's either way) are held by layouts at each limit, made at test time from the built
cells by `tests/cases/grader/limits.py` (`tests/cases/grader/plates.py` draws them) and
asserted by `tests/test_grader_limits.py`: for every limit one layout just past it and one
just inside, each figure asserted in its band (clear of the limit by 2 % at least, a past
one below 1 + 2 x 10 %), the grader's own flag on each figure, the limit it prints and its
verdict, and every other check passing. A case changes no device: poly fingers over the bare
substrate of an empty band of sites inserted into the cell, joined to a net (capacitance on
an output or an input), a via stack (a little), a pin moved behind an li1 serpentine in such
a band (a resistor into lab 4's 500 fF and labs 5-6's 10 fF loads, or in front of an input),
or the li1 from a device's source contacts to its rail cut and the source joined to the rail
through such a serpentine (`plates.add_source`: a weaker pull-up or pull-down; the
serpentine's own capacitance hangs on the source, not on the output).
`python tests/cases/grader/limits.py OUT_DIR [CASE...]` grades them and prints every figure
with its margin.

A limit over several items (the inputs of labs 2 and 3, the two edges of Q in labs 5-6, the
two sides of lab 3's g) has for each item and side a case with that item alone past it and
every other item inside (issue 27; `test_bands_clear_the_limit` requires them): a grader that
judges the best item (the faster edge, the best input), the first input only, or one side of
g only gives that case another verdict or flag. A resistor in front of one input delays that
input alone, and its own capacitance loads that input more than its resistance delays it
(100 squares of li1 before the MAJ3's A: A's delay +4 %, its g +18 %): a case with one
input's delay past has that input's g (and input load) past too, never another input's.
A poly finger on one input moves its g alone past (lab 2's A and B, lab 3's A); a plate on
X delays every MAJ3 input alike (`l3_slow`: a grader at twice lab 3's delay limit passes it).
Each edge of Q: a resistor in the source of the output's pull-up delays Q's rise alone (lab 5:
rise 1.15 x the reference, fall 1.01; lab 6: 1.15, 1.02); in the source of the DICE
node X1's keeper pull-up, Q's fall (lab 5: fall 1.13, rise 0.91: the keeper fights X1's
fall less); in the sources of copies A's and B's output pull-downs, the voted Q's fall (lab 6:
1.16, rise 1.01). A cell that a strike upsets fails the upset check: lab 5's case is the
planted fault of `seq/faults.py` (X0's n contacts removed; LVS fails it too), 5 of its 16
strikes upset it; lab 6's joins the outputs of copies A and B with a met3 wire (LVS fails it
too), so a strike that flips copy A's SX1 moves Q; that case runs the 4 strikes on that node
(all 96 took about 380 CPU s at the 5 ps step; the reference's 96 take about 150 at 20 ps).

What no edit reaches: lab 3's g below the reference's (`limits.UNREACHED`). LVS holds the
devices to the reference's sizes, so an edit of the built cell only adds to it: capacitance on
an input raises that input's g, resistance in the stage raises it, a resistor in front of an
input raises it more with its capacitance than it lowers it by shielding (above). The lowest
g the reference's own devices and wiring reach is that of its C-only extraction, no wire
resistance at all: 0.928, 0.908 and 0.905 x the reference's (A, B, C), inside the limit;
only a layout with much less wiring capacitance than the library's reaches below (the devices
alone, no wiring at all: 0.65-0.68 x). The grader's lower side of g is held instead on figures
it is handed: `tests/test_grader_verdicts.py` runs each grader check (labs 1-3's delay, labs
5-6's clock-to-Q and upset) with its simulations replaced by written figures, one item at a
time just past its limit (each input and figure, each side of lab 3's g, each edge of Q, one
strike), and asserts the verdict and every item's flag, in under a second.

Lab 3's grade runs each bench as a small deck of one cell (and the unit inverter): the
reference's and the inverter's decks are the same in every grade, so a test session's
ngspice cache simulates them once. A grade of the reference MAJ3 takes 43 CPU s (`slewlab grade`, 23 s on
2 cores); a lab 3 case (its own benches, template, DRC, KLayout, LVS) 23-34 CPU s once the
reference's benches are cached (the first of a session 43-50).
Two faults kept lab 6 from grading any layout, its reference included, until these cases:
the lab asked for VPB and VNB, which a self-tapped cell does not have (`paths.power_ports`),
and LVS read the voted flip-flop's hierarchical schematic without the library cells it
instantiates (`verify.cell.reference`, as the library's own LVS). A third kept it failing its
own reference after the solver change of issue 18 (issue 26): the upset bench's strikes were
voltage-controlled sources behind 0 V ammeters, on which KLU found no first time point for
the voted flip-flop's R+C netlist; the solver was chosen on the cell's netlist, not on the
deck. Strikes are now independent current sources (`seq/strike.py`, as TOOLCHAIN.md has
them), the solver is chosen on the whole deck when it runs (below), and
`tests/test_lab_references.py` grades every lab's reference with every check of its grade:
lab 6's reference now passes 7 of 7 (`slewlab grade`: 97 s, 168 CPU s with the upset bench's
20 ps largest step, below; 261 s and 490 CPU s at 5 ps, where a strike took 4.5 CPU s with KLU
and 10.7 with Sparse 1.3).

### The committed reports are checked (issue 28)

A report left from an older layout, recipe or a hand edit used to pass CI (a lab 1 report with
tau and FO4 doubled: 579 passed). `tests/test_lab_reports.py` now fails when a figure of a
committed `labs/<lab>/report.md` is not what the layouts give. Costs of a full
`slewlab lab-report` (CPU s, the command alone, load 6 on 8 cores): lab 1 3.7, lab 2 13.4,
lab 3 153, lab 4 42.6, lab 5 3000, lab 6 1270 (labs 5 and 6 on 3 jobs: 27 and 8 minutes);
since issue 26's strike sources and the upset bench's 20 ps largest step (below), with one
ngspice process: lab 5 128 s (128 CPU s), lab 6 574 s (419 CPU s).
Made again for this issue, every committed report was up to date: each came out byte for
byte as committed (lab 5 after the fix below: its first attempt stopped on KLU); lab 6's
report changed only by the sweep table's two new columns and the sentence that says so.

- Labs 1-4 are made again in full in the suite (`report.measure`, the command's own code) and
  compared line by line (`labs/report_check.py`): the same words, and every figure the same
  string, or one unit off in its last printed digit where that is within 1 % of the figure (a
  rounding flipped by the run-to-run jitter of Magic's extraction, seen in the sixth digit of
  some capacitances; three regenerations of each lab came out byte for byte the same).
- Labs 5 and 6 are beyond CI in full; the suite measures again, at both corners, with the
  reports' own cases (stimulus, struck nodes, strike, netlist, `labs/seq_recheck.py`): every
  critical charge of every table by two strikes 2 % below (the cell must survive) and 2 % above
  (it must be upset) the reported figure, a `> 1000 (none)` row by one strike at 1000 fC
  (the search that made a figure brackets its threshold within 0.5 % and prints 0.1 fC: 2 % is
  four times that, above the 1.4 % that a change of solver once moved a marginal strike, and
  catches any figure 2 % or more off); lab 6's voted flip-flop sweep on the strikes its table
  names (the lowest and the highest struck-node voltage, each strike that moved Q: the table
  names them since issue 28) and one strike on each of the 24 storage nodes (D and phase in
  turn; 50 of the 672 strikes with today's report), the named extremes within 2 % (at least
  0.01 V), none of the others beyond them, Q moved exactly on the named strikes; the
  clock-edge captures (the same decks as `tests/test_seq_layout.py`'s: the session's ngspice
  cache runs them once).
  The rest of those reports (transistor counts, pair distances, areas, the setup, hold,
  clock-to-Q and pulse widths read from the committed `views/slewlab_seq__<corner>.lib`, and
  every sentence derived from the figures) is written again from the layouts, the lab's
  settings and the figures read back, and must be the committed text. Not measured again: lab
  5's largest integrated-charge gap (each strike still checks its own within 2 %) and the
  other 622 sweep strikes; the clock-to-Q figures are the Liberty views' to the digit, and the
  views are checked against re-simulation by `tests/test_liberty_seq.py` (within its 10 %).
- Each check is shown failing on a copy of a report with one figure changed: tau, p_inv, FO4,
  a fanout point, the ring period (tau also by 2 %); g and p of a gate input, a unit-device
  current; the mirror stage's g, p and cell delay (by 2 %); the voter's chain and cell delays,
  a fault sample, a figure in a sentence; critical charges doubled, 3 % lower, said none where
  the cell is upset and said upset where it is not; clock-to-Q, transistor counts, a distance,
  an area, the sweep's strike count, Q moved, its lowest voltage, a strike said to move Q, a
  capture said wrong; a report whose table lost a row is a one-line error.
- In the suite (CPU s, `pytest -n 2` of the file alone on a quiet machine, load 0.3-4.8):
  labs 1-4 226 (lab 3 169), lab 5 155, lab 6 143 (82 since the 20 ps step; 34 of it the captures, which
  `tests/test_seq_layout.py` runs anyway: shared through the ngspice cache in a full run), the
  damaged copies 24; with `tests/test_doc_figures.py` (3) about 550 CPU s, 520 beyond what the
  suite ran before (`tests/test_costs.json` lists them, so they start early). Under a load of
  10-19 the same tests took up to 1.5x the CPU (lab 3 260). On 2 cores that is about 4.5
  minutes more for CI: an estimate, the whole CI run was not repeated for this issue.

The README's and docs' netlist sizes and transistor counts (the voter's R+C extraction, the
voted flip-flop's, the sequential cells' transistors) are recomputed by
`tests/test_doc_figures.py` (`slewlab/docfigures.py`, a pattern per sentence: a reworded one
fails until its pattern follows): the README said 763 R for the voter, the recipe gives 742.

## Time on this kind of machine

**CI takes 27.6 minutes on 2 cores of this machine at 67d8600 (issues 26-30, the final
code), 27.8 at 20e99e4, 25.6 at 77d9db2, 30.0 at 5bb9f54 and 40.2 at 05f71b7 (the same suite
but for a few lines of code): under its 50-minute goal each time; on issue 18's slower Xeon
host it would take about 49-77 minutes (an estimate, below), over 50 for four of the five.**
`make test` (= .ci/run) from a fresh clone with shared/ beside it, CI=true, `taskset -c 0,1`,
nothing else running on the virtual machine, of the `chip` kind (KVM, 8 vCPUs, `lscpu`:
`AMD EPYC`, family 25 model 1, 2.45 GHz, one thread per core):
- 67d8600: exit 0, setup 0.3, cell generation 2.7, the suite 24.6 minutes (727 passed;
  suite 2914 CPU s);
- 20e99e4: exit 0, setup 0.6, cell generation 2.9, the suite 24.4 minutes (727 passed;
  suite 2879 CPU s);
- 77d9db2: exit 0, setup 0.3, cell generation 2.5, the suite 22.8 minutes (727 passed;
  suite 2703 CPU s);
- 5bb9f54: exit 0, setup 0.5, cell generation 3.2, the suite 26.3 minutes (727 passed;
  suite 3118 CPU s);
- 05f71b7: exit 0, setup 0.4, cell generation 3.2, the suite 36.6 minutes (727 passed;
  suite 4331 CPU s).
The same tests took 1.4x the CPU seconds in the earlier run (05f71b7): on this VM a run's CPU seconds
follow what the host's other guests do (issue 18 saw 2x). What issues 26-30 added to the
suite (CPU s, the 5bb9f54 run, the other in brackets): the lab reports checked
(`tests/test_lab_reports.py`) 375 (601), lab 3 of it 211 (315); the grader's limit cases 491
(743) in all, was 253 (lab 3's cases and the single-item cases of issue 27); every lab's
reference graded (`tests/test_lab_references.py`) 245 (261), lab 6 of it 183 (184), where the
two reference grades it replaces took 116; the port-order, kit, solver and handed-figure
tests about 40. Scaled stage by stage by the ratios issue 18's host showed for the same
commit (generation 2.04x, suite 1.90x), these runs would take 20 + 160 x 2.04 + 1477 x 1.90 s
= 53 minutes (67d8600; 20e99e4 53 as well), 49 (77d9db2), 57 (5bb9f54) and 77 minutes (05f71b7) there: no Xeon was available here to measure it.

Issue 18's measurements (the same command and machine,
at 7ea75dc, this README's text aside):
- alone on the machine (`taskset -c 0,1`, nothing else running): **27.6 minutes**, exit 0
  (setup 0.5, cell generation 3.6, the suite 23.4: 579 passed); suite 2789 CPU s;
  again at 9379a48 (after it only this README text; the suite's order refreshed from the
  run at 7ea75dc): **28.5 minutes**, exit 0 (setup 0.5, generation 3.4, suite 24.7: 579 passed);
- beside the release before that one (ae08e6d) run at the same time on two other cores
  (`taskset -c 2,3` against `0,1`, so both saw the same load): **25.2 minutes** (setup 0.4,
  generation 3.1, suite 21.7: 579 passed; suite 2581 CPU s), where ae08e6d took
  34.2 minutes (setup 0.4, generation 3.4, suite 30.4: 572 passed; suite 3624 CPU s, its
  Liberty regeneration alone 1171);
- beside the release issue 18 measured (44d4e92), the same way: 7ea75dc **26.4
  minutes** (setup 0.4, generation 3.6, suite 22.4: 579 passed; suite 2654 CPU s), 44d4e92
  33.5 minutes (setup 0.4, generation 3.9, suite 29.1: 506 passed; suite 3479 CPU s).

The same command's time depends on the host and on what else it runs: at 57b7f54 (the
release before, but for its last fixes) it took 59.7 minutes here with other jobs on the
other six cores (load average 3-8; suite 6271 CPU s), and issue 18's Xeon 2.0 GHz host
took 64.3 minutes for 44d4e92 with nothing else running (setup 45 s, generation 479, suite
3330), 1.9-2.0x this machine's figures for the same commit (generation 235, suite 1748). No
Xeon was available here. Scaled stage by stage by those ratios, issue 18's release (7ea75dc)
would have taken about 50.5 minutes on that host (45 + 215 x 2.04 + 1341 x 1.90 s): an estimate, not a
measurement; within issue 18's 60 minutes, at the guide's 50 there, and 26-28 minutes on
the AMD EPYC machine named above. The costliest tests then (CPU s, the quiet run): the
regeneration of every combinational Liberty table 629, the block's flow 242, the clustered
flip-flop benchmark 186, the sequential Liberty re-simulation 140, lab 3's reference graded
102; the grader's limit cases 253 in all, the pin-access probe's 12 runs about 300.

What issue 18's release changed for time (no check, corner or tolerance dropped):
- Liberty characterization (`views/characterize.py`): one largest time step held for a
  whole window stepped a 10 ns settle at 1 ps (a fast ramp into a large load). The fine step
  (ramp/20, at least 1 ps) is now held only near each input edge, by the corners of a
  PWL source of its own (`Vmarks`: ngspice lands a time point on every corner and takes the
  next step at most a tenth of the gap to the following one), growing 1.5x a mark after
  the ramp up to the largest step, which keeps only its load term. The three combinational
  Liberty files: 1733 -> 812 CPU s (8 jobs). Against a 4x finer step the new tables are as
  accurate as the old for delay, transition and capacitance, and within 1.9 % (old 1.1 %) of
  a table's largest value for energy; against the old files: delay <= 0.56 %, transition
  <= 1.25 %, capacitance <= 0.22 %, energy <= 2.7 % of scale (`docs/voter_liberty_profile.md`,
  last section, with what was tried and not taken). Regenerated: the Liberty files,
  `docs/compare_kit.md` (transitions up to 1.7 %), `block/report.md` (tt hold slack +0.351
  -> +0.352 ns, power 2326.5 -> 2326.8 uW).
- ngspice decks solve with KLU, ngspice-45's solver for sparse circuits like R+C
  extractions: slewlab_tmrdff_1's capture deck at tt 65.8 -> 16.0 CPU s, its samples equal
  to 6-7 digits; lab 3's reference graded 312 -> 153 CPU s. The solver is chosen per deck, on
  the whole circuit it holds (its own lines and the netlists it includes), when it runs
  (`verify/models.py` run, the choice written into the deck): a deck with a node that only
  capacitors or current sources touch, or with an element KLU was not measured on (anything
  but R, C, independent sources and subckt instances, e.g. a controlled source), keeps
  Sparse 1.3, and a KLU run that does not converge runs again with Sparse 1.3
  (`tests/test_models.py`; on the graders' own decks `tests/test_solver_decks.py`). A
  critical charge is a bisection on an upset decision, and the solver moves it at the
  margin: KLU and Sparse 1.3 take other time steps, and a node near 0 V before the strike
  differs by a few mV between them (within ngspice's reltol). With KLU and the strikes of
  issue 18 lab 5's two strikes on a stored 1 with the gate closed moved 42.0 -> 42.1 and
  42.4 -> 43.0 fC; with issue 26's strike sources they were 42.0 and 42.4 again (42.3, 42.7 after the 20 ps step below), and four of
  lab 6's plain flip-flop moved (tt 45.5 -> 45.8 and 46.7, ss 30.1 -> 30.4, 33.8 -> 35.4 fC;
  Sparse 1.3 gives the old figures): such figures carry about 4 % of solver spread. The fallback to Sparse 1.3 also
  catches `slewlab_dicelat_1`'s upset deck at ss with the gate open and D = 0, which KLU
  stopped on two of three extractions of the same layout (Magic's last digits differ run
  to run; found for issue 28).
- The upset bench's largest time step is 20 ps (was 5 ps; `seq/upset.py` TMAX_PS): ngspice's
  own step control follows the strike and the edges, the largest step only bounds the quiet
  stretches. Against a 1 ps largest step, 20 ps moves a critical charge by at most 0.74 % and
  5 ps by 0.55 % (slewlab_dlat_1 and slewlab_dff_1, R+C, tt, 12 thresholds), at a third of
  the CPU; at 100 ps the strike's charge is no longer integrated and the bench stops
  (`tests/test_seq_sim.py`). `slewlab lab-report` for labs 5 and 6: 1609 -> 503 CPU s; lab 6's
  reference graded 490 -> about 175 CPU s. The reports' critical charges moved by at most
  1.1 % (lab 5's ordinary latch, M at 0, tt: 27.8 -> 28.1 fC), the voted flip-flop's sweep
  extremes -0.97 .. 2.85 -> -1.00 .. 2.89 V at tt; no strike's verdict changed.
- OpenROAD with jemalloc (above): the probe's 12 runs 690 -> 467 CPU s, the block's ORFS
  176 -> 124, identical results.
- Generation starts the cells that chains of assemblies wait for first (below): on 2 idle
  cores 363 -> 218 s in CI (341 s with other load on the machine).
- The generator's determinism check rebuilds the cheapest benchmark (fa28, 41 CPU s with
  its checks) instead of the DICE latch (83).
The routing solver runs one worker with a deterministic-time budget (8 per solve), the only
setting whose result is reproducible; a cell that stops at its budget reports its gap. The
full tool set was available; nothing was substituted.

How the 2 cores are kept busy: the suite runs costliest first
(`tests/conftest.py` orders by `tests/test_costs.json`, CPU seconds per test of a 2-core run;
tests that share a module fixture stay together; `--maxschedchunk 1` hands the tests out one
by one in that order), so the Liberty regeneration and the block and routing flows start at
once and the last tests of each worker are short; refresh the order with
`python tests/stage_times.py --costs build/stage_times_tests.json` after a run (a test it does
not list runs late). The Liberty regeneration runs one ngspice process per cell, corner and arc,
costliest first, on the cores of the affinity mask (it started `os.cpu_count()` processes),
and its decks keep only the vectors their measures read: voter_38 at tt 198.7 -> 170.2 CPU s
(the old and the new code side by side, one core each), its raw values equal but two energies
(10th digit); the Liberty written is unchanged (the regeneration test passes at every corner). Magic
extracts each layout once per test session (`magic.CACHE_ENV`; the RC extractions of all 20
combinational cells are 7.6 CPU s, so this saves little today). The KLayout deck checks a
cell's two placements in one process (`klayout_drc.drc_many`: the per-cell DRC tests 288 ->
225 CPU s; since issue 18 every check of a process goes to one kept KLayout process, below).
Generation starts each cell as soon as its sub-cells are built; of the cells ready, those that a chain of assemblies waits for first (the DICE parts: before, slewlab_dicedff_1 started late and ran alone at the end), then the costliest.
The stage table has a CPU column (the worker's and its tools' CPU seconds: on a shared machine
the wall time of a group says little) and lists the 15 costliest tests.

Repeated work removed (issue 18, the release before this one; CPU seconds on the AMD EPYC
machines above, load average 10-35, before the step marks, KLU and jemalloc). A suite run with 2 workers at a767717, all 8 cores visible (so the Liberty
regeneration ran 8 ngspice processes at a time and the block flow 8 threads), every tool
process logged, started 556 ngspice processes (2946 CPU s, of which the voter's nine Liberty
runs 1155 s), 235 Magic (237 s), 145 KLayout (473 s), 27 OpenROAD (654 s, the pin-access
probes 525 s); the suite took 5944 CPU s, test_liberty 2077, test_block 1105 (its session
flow), test_routability 655. On 2 pinned cores (`taskset -c 4,5`, this branch) test_liberty
took 1530 CPU s and test_block 392 (2 ngspice processes, 2 flow threads; other code and load:
the two runs do not isolate the thread count's share). What was done twice, and what changed:
- ngspice's model load: a deck of the library's two FETs included the section's parameters
  and the kit's whole models_fet.spice (22 FETs, 2 MB); it now includes those two FETs'
  subckts, cut byte for byte into `build/models/fets_<hash of the kit file>.spice` at run
  time (`verify/models.py` fet_models): 0.12 -> 0.06 CPU s a process (a small deck 10 times:
  1.62 -> 0.87 s). The same numbers: the 30 decks of the tt Liberty corner run with either
  file printed the same 23,388 values, every digit (`tests/test_bench_models.py` holds a bench
  to it, and sees a wrong reduction), and the regeneration with the reduced file equals the
  committed Liberty (made with the whole file) at tt, ss and ff (test_liberty passes).
- the same deck simulated again: 121 CPU s of ngspice in that run had the same deck and
  netlist as an earlier process (the reference voter's benches in three lab 4 tests 72 s, the
  graders' reference benches, the per-arc runs of nand2_1 that the regeneration also runs).
  Every ngspice process starts in `verify/models.py` run(); in a test session a run whose
  every input (deck, included files, .spiceinit, ngspice) was run before returns that run's
  output (`$SLEWLAB_NGSPICE_CACHE`, as Magic's extraction cache; a failed run or one that
  writes a file is never kept: `tests/test_ngspice_cache.py`).
- KLayout's start-up (its Ruby and DRC engine: 2.5 CPU s, of 5-7 s for a cell's check) was
  paid by every check: each Python process now keeps one KLayout process and sends it every
  layout (`verify/tools.py` CoProcess; a fresh DRC engine a layout, as before; the results
  equal those of a KLayout run of their own: `tests/test_verify_tools.py`). The stage table
  counts its CPU while it runs.
- OpenROAD's pin access, computed twice on the same placement in the block flow: ORFS's
  global route stage runs `pin_access`, and its detailed route computed it again (about 80
  CPU s each, most of it for the two self-tapped flip-flops). The detailed route now reads
  the access points the global route wrote into `5_1_grt.odb` when no instance or pin
  connection has changed since (the block's section below). Today's block, detailed route on
  the same `5_1_grt.odb` with and without: 121 -> 26 CPU s, the routed DEF and the DRC
  report byte for byte the same; on b661c2a's block (another placement: the flow's Liberty
  changed since) the route stage 100 -> 11 CPU s (the kit's 25 -> 7), `6_final.def` the
  same on both platforms.
  The routability probe repeats nothing (each cell in each orientation is one unique
  instance, computed once; the bench block's own pin access, about 60 CPU s, is of the
  other cells in the same orientations, but OpenROAD's Tcl API does not say which of a
  cell's unique instances an access point belongs to, so the probe cannot read them there;
  the self-tapped cells' mirrored orientations cost about 3x their others: 112-115 s against
  29-33 s for slewlab_tmrdff_1 on one core). It was one test (its four runs one after another
  beside the bench route), the longest of its file; it is now one test per OpenROAD run
  (each self-tapped cell alone in each orientation, the other cells together, 12 runs) and
  the bench route another, so xdist spreads them over both workers.
  `pytest -n 2 tests/test_routability.py tests/test_block.py` pinned to 2 cores
  (`taskset -c 6,7`), the code without and with these changes run one after the other
  (load average 1-8): 788 -> 594 s and 985 -> 636 s; CPU s test_block 466 -> 399 and
  505 -> 393, test_routability 709 -> 781 and 876 -> 863 (the same OpenROAD runs and 8 more
  starts of 0.2 s: the spread is the machine's; before, the probe ended alone on a core).
- not changed: the Liberty regeneration has no repeated run (one process per cell, corner
  and arc; a process's fixed cost is now 0.1 s of the voter's 125 s a run, so fewer, larger
  processes would save nothing); no cell is generated twice in `make cells`, whose time is the
  routing solver's deterministic budget (slewlab_dicedff_1: 135 of 208 profiled s in one
  CP-SAT solve).
All test files but test_liberty, test_liberty_seq, test_block and test_routability, each run
on one pinned core at the same time, before and after: 1942 -> 1713 CPU s (test_cells 454 ->
350, test_grader_cases 168 -> 119, test_grader 78 -> 59, test_seq_sim 60 -> 39,
test_lab34_layout 298 -> 281); the groups left out did not change but for ngspice's load.

## The block: every cell placed and routed (`slewlab block`, `make block`)

`block/rtl/slewlab_block.v` is a triple-redundant 16-bit register (each copy in its own
`slewlab_dff_1` flip-flops on `clk`, 48 kept instances: Yosys merges identical registers) and
its voter (majority, and the disagreement flag registered one cycle later in a 49th
flip-flop and also through a `slewlab_dlat_1` latch, transparent while `err_en` = 1, on
`err_q`, and through lab 5's DICE latch `slewlab_dicelat_1` on `err_qh`), the vote's two top
bits one cycle later in the hardened flip-flops (`slewlab_dicedff_1` on `y_dice`,
`slewlab_tmrdff_1` on `y_tmr`, kept `seq_*` instances on `clk`; each once it is a block
cell: the flow defines `SLEWLAB_USE_DICEDFF_1` / `SLEWLAB_USE_TMRDFF_1` for synthesis and the
bench, `block.platform.rtl_defines`, and `slewlab_dff_1` holds the bit until then) plus a drive ladder through
every buffer and inverter strength (the buffer ladder
from a 50th flip-flop on y[0]), nand2_2, nor2_2 and the tie cells (instances `keep_*`, kept
through synthesis and repair).

- Platform: OpenROAD-flow-scripts at `$FLOW_HOME` with `PLATFORM_DIR=block/platform`
  (config.mk, PDN, tracks, taps). ORFS rather than a plain openroad script because the
  issue compares with the kit's sky130hd platform "through the same flow": both columns of
  the report then come from the same scripts, stage by stage. The platform reads the kit's
  tech LEF (`sky130_fd_sc_hd__nom.tlef`) from `$PDK_ROOT`, `views/slewlab.lef` (SITE
  `slewlab_tall`), the tt Liberty (combinational and sequential), CTS on the library's buffers, and every template number (rail width, row height,
  met1/met2 tracks, tap pitch) from `template.py` through `SLEWLAB_*` variables set by
  `src/slewlab/block/platform.py`, which also writes the KLayout layer map for the GDS merge
  from `tech.py`. Taps: our own `tapcell.tcl` puts one in every row at the template's tap
  pitch (OpenROAD's `tapcell` staggers rows and leaves odd rows at twice the pitch).
  Self-tapped cells (`paths.SELF_TAPPED`: wider than the pitch, their own slewlab_tap
  sub-cells inside, ports without VPB/VNB) find no gap between taps: `tapcell.tcl` places
  them first, FIXED, one per row from the middle row outwards, centred, and lays the row's
  taps in the stretches around them; each of the cell's own taps (measured on its GDS by
  `block/selftap.py`, passed as `SLEWLAB_SELF_TAPPED`) counts as a tap of the row, so the
  pitch restarts after it. They are DONT_USE for synthesis and repair (only the RTL's
  instances get taps around them). The core is twice as wide as high (`CORE_ASPECT_RATIO`
  0.5 in `designs/common.mk`): the voted flip-flop's ~126 um row did not fit a square core. Power:
  met1 follow-pins on the rails, met4 straps and pins. Wire RC and RCX rules: the kit
  platform's (same metal stack), read where they lie. Pin access runs once a flow: ORFS's
  global route stage runs OpenROAD's `pin_access` and writes the access points into
  `5_1_grt.odb`; the detailed route reads them there (`detailed_route -no_pin_access`) when
  no instance has moved, changed master or orientation, and no pin changed net since
  (`block/designs/pin_access.tcl`: the placement recorded before `pin_access`, compared
  before the detailed route; else, and for a call after an antenna repair, it computes them
  as ORFS does). The routed result is byte for byte the same (figures under "Repeated work
  removed" above).
- Sign-off of `6_final.gds` (merged by ORFS from `build/cells/*/*.gds`, pin shapes copied to
  the drawing datatype): Magic drc(full) flattened, the kit's KLayout deck (feol, beol,
  offgrid), netgen LVS of the Magic extraction against `write_verilog -include_pwr_gnd` read
  on top of the cells' hand schematics (tap and fill ignored by name; a self-tapped cell's
  schematic and LEF have no VPB/VNB, so the PDN's global connections give its instances
  VPWR and VGND only, and its extraction joins the wells to the rails through its own taps). OpenSTA at every
  `views/slewlab__*.lib` with the matching `slewlab_seq__*.lib` and the OpenRCX SPEF, setup
  and hold on the `clk` port and the latch's strobe `err_en` (a clock high in the last
  third of the period; `check_setup`: no unclocked register pin, no unconstrained endpoint;
  setup repaired at tt with a 0.25 ns margin). Icarus: routed netlist
  with `cells/*/*.v` against the RTL, 4000 clock cycles compared after each rising edge;
  the registers and the latch are initialised through the data path (three uncompared
  cycles with every input at 1: copies, registered flag, latch), and an X on either side
  counts as a mismatch.
- The same RTL on sky130hd (`block/designs/sky130hd.mk`, kept cells mapped to the kit cells
  of the same function and drive; the kit has no DICE or voted flip-flop: `dfxtp_1` stands in
  for `slewlab_dicedff_1`, three `dfxtp_1` and a `maj3_1` for `slewlab_tmrdff_1`):
  `block/report.md` (`slewlab block --write-report`).
- Tests (`tests/test_block.py`) assert 0 route violations, 0 Magic and 0 KLayout errors, LVS
  match, setup and hold >= 0 at every corner, 0 simulation mismatches, every CORE macro of
  the LEF used (counted on the run's routed netlist; and `../shared/cases/c-1/check.py`, run
  from the project's root on `block/report.md`, exits 0), taps within the pitch; damaged: a met1 spacing error in a cell (Magic and KLayout), two nets
  swapped in the routed netlist (LVS, simulation), registers left at X by a bench without
  warm-up (simulation: an X on both sides is a mismatch), a 0.5 ns clock, a SPEF missing nets
  and the latch's strobe clock removed (STA: unclocked latch, unconstrained endpoint), a
  missing cell, a LEF macro the block lacks (also for case c-1, and a report without the
  voted flip-flop) and a missing tap; beside a self-tapped cell: the regular tap next to it
  removed, the cell itself removed (its own taps no longer counted), a tap moved onto it,
  the cell left PLACED instead of FIXED; a self-tapped layout without tap diffusion or with
  it off the site grid; a VPB pin in a self-tapped cell's LEF macro (the contract: signals,
  VPWR and VGND only, in its schematic, model and LEF); pin access once a flow (one
  `pin_access` in the global route's log, none in the detailed route's), its reuse refused
  for an instance moved by one site, resized, with a pin disconnected, or without the record.
- Time: `slewlab block -j 5 --write-report` 1.8 min, both platforms side by side (ORFS ours
  93 s, the kit's 67 s; OpenROAD with jemalloc; load average 2-4; the report's figures as
  before but the tt hold slack +0.351 -> +0.352 ns and power 2326.5 -> 2326.8 uW on the
  regenerated combinational Liberty). Before (machine shared with other jobs, load average
  9-18 on 8 cores): `slewlab block -j 6 --write-report` 4.3 min (ORFS ours
  212 s, the kit's 88 s; 30/30 cells, detailed-route violations 69, 19, 9, 1, 1, 0, with the
  detailed route reading the global route's access points; with `-j 3` and slewlab_tmrdff_1's
  earlier tables 3.7 min and 41, 18, 9, 0; the placement differs between the two: the new
  tables moved it, not the reading of the access points, which changes no stage before the
  detailed route, and with the earlier tables gave the same `6_final.def` byte for byte as
  the flow that computed them twice, on both platforms). Ours alone
  (`--no-kit`, two runs under similar load, on the Liberty before its R+C regeneration)
  326 CPU s with the voted flip-flop, 288 CPU s for the flow before it joined (29 cells):
  OpenROAD's pin access ran twice (global and detailed route), about 112 CPU s each, the
  two DICE flip-flops the largest share (a probe of either alone takes 32-37 s in N or FS);
  it runs once since issue 18: `slewlab block -j 2` pinned to 2 cores 2.7 min, 289 CPU s
  (ORFS ours: global route 95 CPU s, detailed route 27; load average 1-5).
  `pytest -n 3 tests/test_block.py tests/test_lef.py` pinned to 3 cores (`taskset -c 2,3,4`)
  5.4 min, test_block 486 CPU s (load average 16-18; flow once with the kit, then the
  damage re-runs). Today's figures are in `block/report.md`.
