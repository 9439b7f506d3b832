"""Graded layouts at the grader's limits (issues 21 and 27), made at test time from the
built cells (tests/cases/grader/plates.py). The handouts state every limit the same way: at
most 10 % above the reference (the delay into the fixed load, the driver's delay into each
input, lab 2's g, lab 4's delay and input load, labs 5-6's clock-to-Q of each edge of Q),
lab 3's g within 10 % of the reference's either way. For each limit a layout lies just past
it and one just inside it; each case names every ratio it was made for, the band it must
measure in (clear of the limit on one side), and so the verdict the grader must give on
it, worked out here from the handouts' 10 %, not from lab.toml.

A limit over several items (the inputs of labs 2 and 3, the two edges of Q in labs 5-6, the
two sides of lab 3's g) has, for each item and side, a case in which that item alone lies
past it and the others inside (issue 27): a grader that judges the best item, the first
input, or one side only passes one of them. Where no edit of the built cell reaches an item
alone, `UNREACHED` says why (README, "Labs and the grader"); tests/test_grader_verdicts.py
holds the grader's reductions there on figures it is handed.

    python tests/cases/grader/limits.py OUT_DIR   # make every case, grade it, print the ratios

The R+C netlists carry the C-only extraction's capacitance (issue 19's fix, verify/parasitics.py):
a capacitance case adds capacitance to the substrate; a resistance case puts an li1
serpentine in front of a pin, in a drain or in a source.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

import plates
from slewlab import paths

LIMIT = 0.10            # the handouts: at most 10 % above the reference
MARGIN = 0.02           # a band keeps at least this far from 1 + LIMIT (and 1 - LIMIT)
LAB1, LAB2, LAB3, LAB4, LAB5, LAB6 = ("lab1_inverter", "lab2_nand_nor", "lab3_maj3", "lab4_voter",
                                      "lab5_dice_latch", "lab6_voted_ff")
TWO_SIDED = {(LAB3, "g")}     # lab 3's handout: the mirror stage's g within 10 % of the reference's
# the items of each limit over several: the target's inputs, the edges of Q
ITEMS = {LAB2: ["A", "B"], LAB3: ["A", "B", "C"], LAB5: ["rise", "fall"], LAB6: ["rise", "fall"]}
FIGURES = {LAB2: ["delay", "driver", "g"], LAB3: ["delay", "driver", "g"], LAB5: ["clk2q"], LAB6: ["clk2q"]}
# (lab, figure, item, side) that no edit of the built cell reaches alone, and why (README)
UNREACHED = {(LAB3, "g", pin, "low"): "lab 3's g below the reference's: an edit that keeps the devices "
             "only adds capacitance or resistance, which raises the stage's g; the reference's "
             "own C-only extraction (no wire resistance at all) measures g 0.905-0.928 x" for pin in ITEMS[LAB3]}


@dataclass
class Edit:
    kind: str               # plate (net, fingers, height) | stack (net) | series (pin, legs, height)
    net: str                # | source (net, legs, height, side) | cut (storage node: seq/faults.py)
                            # | tie (net, to)
    n: int = 0
    height: float = 0.0
    near: float | None = None      # x (um) the band goes nearest (default: the net's own)
    side: str = ""                 # source: the devices behind the resistor (p: pull-up, n: pull-down)
    to: str = ""                   # tie: the net joined to `net`

    def apply(self, cell) -> str:
        if self.kind == "cut":       # on the written layout (LimitCase.make)
            return f"{self.net}'s n-diffusion contacts removed (seq/faults.py cut_node_gds)"
        if self.kind == "tie":
            xa, xb, y = plates.add_tie(cell, self.net, self.to)
            return f"{self.to} joined to {self.net} by met3 at y {y:.2f} (x {min(xa, xb):.2f}-{max(xa, xb):.2f})"
        if self.kind == "stack":
            x, y = plates.add_stack(cell, self.net)
            return f"via stack on {self.net} at ({x:.2f}, {y:.2f})"
        if self.kind in ("series", "source"):
            if self.kind == "series":
                s, what = plates.add_series(cell, self.net, self.n, self.height, self.near), self.net
            else:
                s = plates.add_source(cell, self.net, self.side, self.n, self.height, self.near)
                what = f"the source of the {self.side} devices {self.net} drives"
            return (f"{what} behind an li1 serpentine of {s.squares:.0f} squares in a band at "
                    f"x {s.band[0]:.2f}-{s.band[1]:.2f}")
        nets = plates.Nets(cell)
        near = self.near
        if near is None:
            li = nets.of(plates.pin_net(cell, nets, self.net), plates.tech.LI)
            near = float(((li[:, 0] + li[:, 2]) / 2).mean())
        p = plates.add_plate(cell, self.net, near, self.n, self.height, nets)
        what = f"{p.fingers} poly finger(s), {p.poly_um2:.2f} um^2" if p.fingers else "a via stack and met2"
        return f"{what} on {self.net} in a band at x {p.band[0]:.2f}-{p.band[1]:.2f}"


@dataclass
class Ratio:
    """One measured figure, trainee's over reference's, and the band it must lie in."""
    what: str               # PIN.delay, PIN.driver, PIN.g (labs 1-3), delay, driver (lab 4), rise, fall (5, 6)
    lo: float
    hi: float
    two_sided: bool = False         # set by the case (TWO_SIDED)

    @property
    def side(self) -> str | None:
        """Past the limit above ('high') or below ('low', a two-sided limit), or inside (None)."""
        if self.lo > 1 + LIMIT:
            return "high"
        if self.two_sided and self.hi < 1 - LIMIT:
            return "low"
        return None

    @property
    def past(self) -> bool:
        return self.side is not None

    @property
    def item(self) -> str:
        """The input (labs 1-3), the edge of Q (labs 5-6), or '' (lab 4's one input)."""
        return self.what.split(".")[0] if "." in self.what else self.what if self.what in ("rise", "fall") else ""

    @property
    def figure(self) -> str:
        return self.what.split(".")[1] if "." in self.what else "clk2q" if self.item else self.what


@dataclass
class LimitCase:
    name: str
    lab: str
    cell: str
    edits: list[Edit]
    ratios: list[Ratio]
    what: str
    full: bool = False      # the whole grade (else the checks that see the change, see grade())
    upsets: bool = False    # the check is the upset check and a strike changes the cell
    fails: tuple[str, ...] = ()     # other checks the layout fails (a cut node fails lvs)
    strikes: tuple[str, ...] = ()   # upset: only the strikes on these nodes (all the check's if empty)
    notes: list[str] = field(default_factory=list)

    def __post_init__(self):
        for r in self.ratios:
            r.two_sided = (self.lab, r.figure) in TWO_SIDED

    @property
    def passes(self) -> bool:
        """The grader's verdict on its decisive check: no ratio past, no upset."""
        return not any(r.past for r in self.ratios) and not self.upsets

    def make(self, out: Path) -> Path:
        lib, cell = plates.flat_copy(paths.BUILD / "cells" / self.cell / f"{self.cell}.gds", self.cell)
        self.notes = [e.apply(cell) for e in self.edits]
        out.mkdir(parents=True, exist_ok=True)
        p = out / f"{self.name}.gds"
        lib.write_gds(str(p))
        for e in self.edits:
            if e.kind == "cut":
                from slewlab.seq import faults
                faults.cut_node_gds(p, self.cell, e.net, p)
        return p


def R(what: str, lo: float, hi: float) -> Ratio:
    return Ratio(what, lo, hi)


def inside(*pins: str) -> list[Ratio]:
    """The other inputs of a NAND2 or MAJ3, unchanged (within 3 % of the reference)."""
    return [R(f"{p}.{f}", 0.98, 1.03) for p in pins for f in ("delay", "driver", "g")]


CASES = [
    # lab 1: the output's load (delay) and the input's load (driver's delay)
    LimitCase("l1_inside", LAB1, "slewlab_inv_1",
              [Edit("plate", "Y", 1, 0.39), Edit("stack", "A")],
              [R("A.delay", 1.03, 1.08), R("A.driver", 1.01, 1.07)],
              "inverter, a small plate on Y and a via stack on A: delay and input load just inside", full=True),
    LimitCase("l1_slow", LAB1, "slewlab_inv_1",
              [Edit("plate", "Y", 4, 2.96), Edit("stack", "A")],
              [R("A.delay", 1.14, 1.195), R("A.driver", 1.01, 1.07)],
              "inverter, poly fingers on Y: delay just past, input load inside", full=True),
    LimitCase("l1_heavy", LAB1, "slewlab_inv_1",
              [Edit("plate", "A", 2, 1.5)],
              [R("A.driver", 1.125, 1.195), R("A.delay", 1.02, 1.075)],
              "inverter, poly fingers on A: input load just past, delay inside", full=True),
    # lab 2: as lab 1 per input, and g (one-sided)
    LimitCase("l2_inside", LAB2, "slewlab_nand2_1",
              [Edit("stack", "A")],
              [R("A.g", 1.02, 1.075), R("A.driver", 1.0, 1.05), R("A.delay", 0.99, 1.04),
               R("B.g", 0.97, 1.03), R("B.driver", 0.99, 1.02), R("B.delay", 0.99, 1.02)],
              "NAND2, a via stack on A: g just inside", full=True),
    LimitCase("l2_slow", LAB2, "slewlab_nand2_1",
              [Edit("plate", "Y", 5, 2.96, near=9.0)],
              [R("A.delay", 1.13, 1.195), R("B.delay", 1.12, 1.18), R("A.g", 0.96, 1.03),
               R("B.g", 0.96, 1.03), R("A.driver", 0.99, 1.03), R("B.driver", 0.99, 1.03)],
              "NAND2, poly fingers on Y: delay of both inputs just past, g and input load inside", full=True),
    LimitCase("l2_g_heavy", LAB2, "slewlab_nand2_1",
              [Edit("plate", "A", 1, 0.8, near=9.0), Edit("plate", "B", 3, 2.0, near=0.0)],
              [R("A.g", 1.13, 1.195), R("A.driver", 1.04, 1.08), R("A.delay", 1.0, 1.06),
               R("B.driver", 1.14, 1.197), R("B.g", 1.25, 1.6), R("B.delay", 1.01, 1.07)],
              "NAND2, poly fingers on A and B: g of A just past with its input load inside; "
              "B's input load just past", full=True),
    # lab 2, one input at a time (issue 27): a resistor in front of the input delays that
    # input alone, and with the resistor's own capacitance loads it (its g far past); a
    # plate on it raises its g alone, past while its input load stays inside
    LimitCase("l2_a_slow", LAB2, "slewlab_nand2_1",
              [Edit("series", "A", 12, 3.0)],
              [R("A.delay", 1.16, 1.19), R("A.driver", 1.12, 1.135), R("A.g", 1.35, 1.6),
               *inside("B")],
              "NAND2, A behind an li1 resistor: A's delay and input load just past (its g far past), B inside"),
    LimitCase("l2_b_slow", LAB2, "slewlab_nand2_1",
              [Edit("series", "B", 13, 3.0)],
              [R("B.delay", 1.16, 1.195), R("B.driver", 1.12, 1.14), R("B.g", 1.35, 1.6),
               *inside("A")],
              "NAND2, B behind an li1 resistor: B's delay and input load just past (its g far past), A inside"),
    LimitCase("l2_a_g", LAB2, "slewlab_nand2_1",
              [Edit("plate", "A", 1, 1.0)],
              [R("A.g", 1.13, 1.17), R("A.driver", 1.05, 1.075), R("A.delay", 1.0, 1.04), *inside("B")],
              "NAND2, a poly finger on A: A's g just past, its input load inside, B inside"),
    LimitCase("l2_b_g", LAB2, "slewlab_nand2_1",
              [Edit("plate", "B", 1, 1.0)],
              [R("B.g", 1.13, 1.17), R("B.driver", 1.05, 1.075), R("B.delay", 1.0, 1.04), *inside("A")],
              "NAND2, a poly finger on B: B's g just past, its input load inside, A inside"),
    # lab 3: the MAJ3's delay, input load and both sides of its g, per input (issue 27). A
    # plate on X delays every input alike; one input's resistor and plate move that input
    # alone (its g far past with its delay and input load: see lab 2), a plate on A its g
    # alone; no edit lowers g (UNREACHED)
    LimitCase("l3_inside", LAB3, "slewlab_maj3_1",
              [Edit("plate", "X", 4, 2.96), Edit("stack", "A"), Edit("stack", "C")],
              [R("A.delay", 1.05, 1.08), R("B.delay", 1.05, 1.08), R("C.delay", 1.05, 1.08),
               R("A.g", 1.01, 1.05), R("C.g", 1.03, 1.07), R("A.driver", 1.0, 1.03), R("C.driver", 1.0, 1.04),
               R("B.g", 0.98, 1.03), R("B.driver", 0.98, 1.02)],
              "MAJ3, a plate on X and via stacks on A and C: every delay, A's and C's g just inside"),
    LimitCase("l3_slow", LAB3, "slewlab_maj3_1",
              [Edit("plate", "X", 11, 2.96)],
              [R("A.delay", 1.13, 1.17), R("B.delay", 1.125, 1.16), R("C.delay", 1.14, 1.18),
               *(R(f"{p}.{f}", 0.98, 1.03) for p in "ABC" for f in ("driver", "g"))],
              "MAJ3, poly fingers on X: every input's delay just past, input load and g inside"),
    LimitCase("l3_a_slow", LAB3, "slewlab_maj3_1",
              [Edit("series", "A", 20, 3.0), Edit("plate", "A", 1, 1.0)],
              [R("A.delay", 1.13, 1.17), R("A.driver", 1.125, 1.16), R("A.g", 1.35, 1.7), *inside("B", "C")],
              "MAJ3, A behind an li1 resistor and a poly finger on A: A's delay and input load just past "
              "(its g far past), B and C inside"),
    LimitCase("l3_b_slow", LAB3, "slewlab_maj3_1",
              [Edit("series", "B", 20, 3.0), Edit("plate", "B", 1, 1.0)],
              [R("B.delay", 1.14, 1.18), R("B.driver", 1.13, 1.17), R("B.g", 1.35, 1.7), *inside("A", "C")],
              "MAJ3, B behind an li1 resistor and a poly finger on B: B's delay and input load just past "
              "(its g far past), A and C inside"),
    LimitCase("l3_c_slow", LAB3, "slewlab_maj3_1",
              [Edit("series", "C", 26, 3.0)],
              [R("C.delay", 1.12, 1.15), R("C.driver", 1.25, 1.4), R("C.g", 1.8, 2.3), *inside("A", "B")],
              "MAJ3, C behind an li1 resistor: C's delay just past (its input load and g far past), A and B inside"),
    LimitCase("l3_a_g", LAB3, "slewlab_maj3_1",
              [Edit("plate", "A", 1, 1.6)],
              [R("A.g", 1.12, 1.14), R("A.driver", 1.055, 1.075), R("A.delay", 1.0, 1.03), *inside("B", "C")],
              "MAJ3, a poly finger on A: A's g just past, its input load inside, B and C inside"),
    # lab 4: the voter's delay into 500 fF and the driver's delay into A
    LimitCase("l4_inside", LAB4, "slewlab_voter_38",
              [Edit("series", "X", 1, 1.2), Edit("plate", "A", 0, 0.0)],
              [R("delay", 1.03, 1.08), R("driver", 1.01, 1.07)],
              "voter, X behind a short li1 resistor and a landing on A: delay and input load just inside", full=True),
    LimitCase("l4_slow", LAB4, "slewlab_voter_38",
              [Edit("series", "X", 2, 2.0)],
              [R("delay", 1.13, 1.195), R("driver", 0.99, 1.02)],
              "voter, X behind an li1 resistor: delay just past"),
    LimitCase("l4_heavy", LAB4, "slewlab_voter_38",
              [Edit("plate", "A", 5, 1.0)],
              [R("driver", 1.13, 1.195), R("delay", 0.99, 1.04)],
              "voter, poly fingers on A: input load just past"),
    # labs 5 and 6: clock-to-Q, each edge
    LimitCase("l5_inside", LAB5, "slewlab_dicelat_1",
              [Edit("plate", "Q", 1, 2.0)],
              [R("rise", 1.03, 1.08), R("fall", 1.02, 1.08)],
              "DICE latch, a poly finger on Q: gate-to-Q just inside", full=True),
    LimitCase("l5_slow", LAB5, "slewlab_dicelat_1",
              [Edit("plate", "Q", 8, 2.96)],
              [R("rise", 1.125, 1.195), R("fall", 1.12, 1.19)],
              "DICE latch, poly fingers on Q: gate-to-Q just past"),
    # each edge of Q alone (issue 27): a resistor in the source of Q's pull-up delays its
    # rise alone; one in the source of X1's keeper pull-up delays X1's rise (Q's fall) and
    # speeds its fall (less fight from the keeper)
    LimitCase("l5_rise", LAB5, "slewlab_dicelat_1",
              [Edit("source", "Q", 7, 3.0, side="p")],
              [R("rise", 1.13, 1.17), R("fall", 0.99, 1.03)],
              "DICE latch, the source of Q's pull-up behind an li1 resistor: Q's rise just past, its fall inside"),
    LimitCase("l5_fall", LAB5, "slewlab_dicelat_1",
              [Edit("source", "X1", 13, 4.3, side="p")],
              [R("fall", 1.125, 1.16), R("rise", 0.88, 0.93)],
              "DICE latch, the source of X1's keeper pull-up behind an li1 resistor: Q's fall just past, "
              "its rise inside"),
    # a strike that upsets the cell (issue 27): the planted fault of seq/faults.py, X0's
    # pull-down cut off (LVS fails it too)
    LimitCase("l5_upset", LAB5, "slewlab_dicelat_1",
              [Edit("cut", "X0")], [],
              "DICE latch with X0's n contacts removed: single strikes upset it", upsets=True, fails=("lvs",)),
    LimitCase("l6_inside", LAB6, "slewlab_tmrdff_1",
              [Edit("series", "Q", 14, 3.0)],
              [R("rise", 1.03, 1.08), R("fall", 1.01, 1.07)],
              "voted flip-flop, Q behind an li1 resistor into the bench's load: clock-to-Q just inside"),
    LimitCase("l6_slow", LAB6, "slewlab_tmrdff_1",
              [Edit("series", "Q", 40, 3.0)],
              [R("rise", 1.14, 1.195), R("fall", 1.12, 1.18)],
              "voted flip-flop, Q behind a longer li1 resistor: clock-to-Q just past"),
    LimitCase("l6_rise", LAB6, "slewlab_tmrdff_1",
              [Edit("source", "Q", 19, 3.0, side="p")],
              [R("rise", 1.13, 1.17), R("fall", 1.0, 1.04)],
              "voted flip-flop, the source of the voter's output pull-up behind an li1 resistor: "
              "Q's rise just past, its fall inside"),
    LimitCase("l6_fall", LAB6, "slewlab_tmrdff_1",
              [Edit("source", "qa", 20, 3.0, side="n"), Edit("source", "qb", 20, 3.0, side="n")],
              [R("fall", 1.14, 1.185), R("rise", 0.99, 1.03)],
              "voted flip-flop, the sources of copies A's and B's output pull-downs behind li1 resistors: "
              "two of the voter's inputs fall late, Q's fall just past, its rise inside"),
    # the outputs of copies A and B joined: a strike that flips copy A drags the voter's
    # two inputs (LVS fails it too); the strikes on the node that drives qa (4 of 96)
    LimitCase("l6_upset", LAB6, "slewlab_tmrdff_1",
              [Edit("tie", "qa", to="qb")], [],
              "voted flip-flop with the outputs of copies A and B joined: a strike on copy A's SX1 moves Q",
              upsets=True, fails=("lvs",), strikes=("XFA.SX1",)),
]


# ---------------------------------------------------------------- the grader's figures


FLAGS = {"delay": "too_slow", "driver": "input_too_heavy", "g": "g_off"}


def measured(lab: str, check) -> dict[str, tuple[float, bool]]:
    """Ratio and the grader's own flag for every figure of a delay / clk2q check."""
    d, out = check.data, {}
    if "inputs" in d:                                   # labs 1-3
        for pin, x in d["inputs"].items():
            for q in ("delay", "driver", "g"):
                k = "g" if q == "g" else f"{q}_ps"
                out[f"{pin}.{q}"] = (x["dut"][k] / x["ref"][k], x[FLAGS[q]])
    elif "dut_ps" in d:                                 # labs 5, 6: each edge of Q
        for edge in d["dut_ps"]:
            out[edge] = (d["dut_ps"][edge] / d["ref_ps"][edge], d["too_slow"][edge])
    else:                                               # lab 4
        for q in ("delay", "driver"):
            out[q] = (d["dut"][f"{q}_ps"] / d["ref"][f"{q}_ps"], d[FLAGS[q]])
    return out


def grade(case: LimitCase, gds: Path, wd: Path) -> dict:
    """The grader's checks of the case, by name. A case with `full` goes through the whole
    grade; any other through template, drc, klayout and lvs and the lab's one check that
    decides the case (the others do not see what the case changes, and take most of the
    time: lab 4's fault test, labs 5-6's upset strikes, 96 of them on lab 6's R+C netlist)."""
    from slewlab.labs import config, grade_mirror, grade_voter, grader, layout, seq_checks
    if case.full:
        g = grader.grade(case.lab, gds, workdir=wd)
        return {c.name: c for c in g.checks}
    lab = config.load(case.lab)
    lay = layout.resolve(gds, None, wd)
    tgt = lab.target_for(lay.top)
    layout.check_pins(lay, tgt.pins)
    checks = [grader.check_template(lay), *grader.check_drc_both(lay, wd, True), grader.check_lvs(lay, tgt, wd)]
    if case.lab in (LAB1, LAB2):
        checks.append(grader.check_delay(lab, tgt, lay, wd))
        return {c.name: c for c in checks}
    rc = layout.extract(lay, tgt.pins, wd / "ext", "rc")
    if case.upsets:
        checks.append(upset_check(case, lab, tgt, lay, rc, wd))
    elif case.lab == LAB3:
        checks += grade_mirror.check(lab, tgt, lay, rc, wd)
    else:
        sim = grade_voter.delay if case.lab == LAB4 else seq_checks.check_clk2q
        checks.append(sim(lab, tgt, lay, rc, wd))
    return {c.name: c for c in checks}


def upset_check(case: LimitCase, lab, tgt, lay, rc: Path, wd: Path):
    """The grader's upset check; with case.strikes, on the strikes that hit those nodes only
    (lab 6's 96 strikes on the voted flip-flop's R+C netlist take about 380 CPU s: a case
    runs the ones its fault is on)."""
    from unittest import mock

    from slewlab.labs import seq_checks
    if not case.strikes:
        return seq_checks.check_upset(lab, tgt, lay, rc, wd)
    every = seq_checks.upset_cases

    def on_the_fault(*a, **k):
        return [c for c in every(*a, **k) if set(c.hit) <= set(case.strikes)]
    with mock.patch.object(seq_checks, "upset_cases", on_the_fault):
        return seq_checks.check_upset(lab, tgt, lay, rc, wd)


def decisive(case: LimitCase) -> str:
    return "upset" if case.upsets else "clk2q" if case.lab in (LAB5, LAB6) else "delay"


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: limits.py OUT_DIR [CASE...]")
    out = Path(sys.argv[1])
    print("| case | lab | figure | ratio | limit | margin | band | grader |")
    print("|---|---|---|---|---|---|---|---|")
    for c in CASES:
        if sys.argv[2:] and c.name not in sys.argv[2:]:
            continue
        checks = grade(c, c.make(out), out / f"wd_{c.name}")
        got = measured(c.lab, checks[decisive(c)]) if c.ratios else {}
        for r in c.ratios:
            v, flag = got[r.what]
            lim = 1 - LIMIT if r.side == "low" else 1 + LIMIT
            print(f"| {c.name} | {c.lab} | {r.what} | {v:.4f} | {lim:.2f} | {v - lim:+.4f} | "
                  f"{r.lo:.3f}-{r.hi:.3f} | {'past' if flag else 'inside'} |", flush=True)
        print(f"| {c.name} | | verdict | {'PASS' if checks[decisive(c)].passed else 'FAIL'} | | | | "
              f"{', '.join(f'{k} {ch.passed}' for k, ch in checks.items())} |", flush=True)
