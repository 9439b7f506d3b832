"""Labs 5 and 6: the committed report's measured figures read back and measured again with the
report's own benches, at a fraction of a full `slewlab lab-report` (tests/test_lab_reports.py).

A full report measures every critical charge by a search (a ladder of charges, then 7
bisections: 15-20 transients a row) and 336 strikes a corner on the voted flip-flop: about
2200 CPU s for lab 5 and more for lab 6 (README), beyond CI. Here, at every corner of the report:

* every critical charge of every table: the report's own case (stimulus, struck nodes,
  strike, netlist, corner; `seq_report.charge_tables`) run at two charges, TOL below and TOL
  above the figure: the cell must survive the first and be upset by the second; a row
  '> Q (none)' must survive Q. The search that made a figure brackets the threshold within
  0.5 % of it (ladder step / 128) and prints 0.1 fC; TOL = 2 % is four times that and the
  same solver gives the same threshold, so any figure 2 % or more off fails (a factor of 2
  by far).
* lab 6's voted flip-flop sweep: the strikes the report names (the lowest and the highest
  struck-node voltage, every strike that moved Q) and one strike on every storage node (D and
  phase in turn): the named extremes within TOL (at least one printed digit), no checked strike
  beyond them, Q moved on exactly the named strikes. The other strikes are not run.
* lab 6's clock-edge captures, run again (the same decks as tests/test_seq_layout.py's
  capture: the session's ngspice cache runs them once).
* the rest (transistor counts, pair distances, areas, timing read from the Liberty views, every
  sentence derived from the figures) is written again from the layouts, the lab's settings
  and the figures read back: `consistency` must find the committed text.
Not measured again: the integrated-charge gap the lab 5 report prints (every trial here checks
its own within upset.CHARGE_TOL), the sweep strikes not named above.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path
from types import SimpleNamespace

from ..seq import capture, hardness as H, spec as S, states, upset
from . import config, report_check
from . import seq_report as R

TOL = 0.02


class ReportError(ValueError):
    """A report whose figures cannot be read back (a table or a row missing, a cell unreadable)."""


# ------------------------------------------------------------------ reading a report back


def table(text: str, heading: str) -> tuple[list[str], list[list[str]]]:
    """(header cells, row cells) of the first table after the line `heading`."""
    lines = text.splitlines()
    if heading not in lines:
        raise ReportError(f"no section {heading!r}")
    k = lines.index(heading) + 1
    while k < len(lines) and not lines[k].startswith("|"):
        if lines[k].startswith("#"):
            raise ReportError(f"no table under {heading!r}")
        k += 1
    rows = []
    while k < len(lines) and lines[k].startswith("|"):
        rows.append([c.strip() for c in lines[k].strip().strip("|").split("|")])
        k += 1
    if len(rows) < 2:
        raise ReportError(f"no table under {heading!r}")
    return rows[0], rows[2:]


def _column(header: list[str], name: str, heading: str) -> int:
    if name not in header:
        raise ReportError(f"{heading!r}: no column {name!r}")
    return header.index(name)


def claimed_charges(lab: config.Lab, text: str) -> dict[str, dict[str, dict[str, upset.Outcome]]]:
    """corner -> table key -> case key -> the Outcome the report states for it."""
    ff = not lab.name.startswith("lab5")
    out: dict = {c: {} for c in lab.report["corners"]}
    for key, cell, hits, search, heading in R.charge_tables(lab):
        header, rows = table(text, heading)
        by_label = {" | ".join(r[:3]): r for r in rows}
        cols = {c: _column(header, f"{c} (fC)", heading) for c in out}
        for case in H.hold_cases_of(cell, hits, search, R.strike_of(lab)):
            label = R._state(SimpleNamespace(info=case.info), ff)
            if label not in by_label:
                raise ReportError(f"{heading!r}: no row {label!r}")
            for c, j in cols.items():
                try:
                    o = R.parse_fc(case.key, by_label[label][j], case.info)
                except (ValueError, IndexError):
                    raise ReportError(f"{heading!r} row {label!r}: unreadable {c} figure") from None
                out[c].setdefault(key, {})[case.key] = o
    return out


MOVED = re.compile(r"- (\w+): (.+): Q moved")


def claimed_sweeps(lab: config.Lab, text: str) -> dict[str, dict]:
    """corner -> the sweep summary the report states (strikes and phases: the lab's own)."""
    b = lab.bench
    spec = S.load(b["voted"])
    cases = states.sweep_cases(spec, list(spec.storage), float(b["sweep_fc"]), R.strike_of(lab))
    heading = f"## {b['voted']}: upset sweep"
    header, rows = table(text, heading)
    if " | ".join(header) != R.SWEEP_HEAD.strip("| "):
        raise ReportError(f"{heading!r}: the table's columns are not {R.SWEEP_HEAD}")
    moved: dict[str, list[str]] = {}
    for m in MOVED.finditer(text):
        moved.setdefault(m.group(1), []).append(m.group(2))
    out = {}
    for row in rows:
        try:
            lo, hi = (float(x) for x in row[3].split(" .. "))
        except ValueError:
            raise ReportError(f"{heading!r}: unreadable extremes {row[3]!r}") from None
        out[row[0]] = {"strikes": len(cases), "phases": sorted(states.SWEEP_PHASES),
                       "moved": moved.get(row[0], []), "lo": lo, "hi": hi, "lo_at": row[4], "hi_at": row[5]}
    if sorted(out) != sorted(lab.report["corners"]):
        raise ReportError(f"{heading!r}: corners {sorted(out)}, the lab measures {lab.report['corners']}")
    return out


WRONG = re.compile(r"(\d+) wrong")


def claimed_captures(lab: config.Lab, text: str, cells: list[str]) -> dict[str, dict[str, int]]:
    """corner -> cell -> wrong capture steps the report states, for each of `cells`."""
    heading = "## Clock-edge capture (transistor level)"
    header, rows = table(text, heading)
    by_cell = {row[0]: row for row in rows}
    out: dict = {}
    for c in lab.report["corners"]:
        j = _column(header, c, heading)
        for n in cells:
            cell = by_cell[n][j] if n in by_cell and j < len(by_cell[n]) else None
            m = WRONG.fullmatch(cell or "")
            if cell != "every step right" and not m:
                raise ReportError(f"{heading!r}: no capture figure of {n} at {c}")
            out.setdefault(c, {})[n] = int(m.group(1)) if m else 0
    return out


def claimed(lab: config.Lab, text: str, setup: tuple | None = None) -> dict:
    """The report's figures as lab5/lab6 would have measured them (markdown writes the same
    text from them): measured figures read from `text`, the rest from the lab and the layouts
    (`setup`: seq_report.setup, reused when given)."""
    lab5 = lab.name.startswith("lab5")
    setup = setup or R.setup(lab)
    r = dict(setup[0], corners={})
    charges = claimed_charges(lab, text)
    for c in lab.report["corners"]:
        r["corners"][c] = dict(charges[c])
    if lab5:
        m = R.CHARGE_GAP.search(text)
        if not m:
            raise ReportError("no integrated-charge gap")
        r["charge_gap"] = float(m.group(1)) / 100
        return r
    sweeps, caps = claimed_sweeps(lab, text), claimed_captures(lab, text, list(setup[2]))
    for c in lab.report["corners"]:
        r["corners"][c]["sweep_summary"] = sweeps[c]
        r["corners"][c]["capture"] = {n: ["(read from the report)"] * k for n, k in caps[c].items()}
    return r


def consistency(lab: config.Lab, text: str, r: dict) -> list[str]:
    """Where the committed text differs from the one written from its own figures `r`."""
    return report_check.differences(text, R.markdown(lab, r) + "\n")


# ------------------------------------------------------------------ measuring again


def bracket(case: upset.Case, said: upset.Outcome) -> upset.Case:
    """The case at TOL below and above the stated critical charge (one run at the stated
    charge for '> Q (none)')."""
    if said.upset_fc is None:
        return dataclasses.replace(case, charges_fc=[said.survived_fc], bisect=0)
    q = said.critical_fc
    return dataclasses.replace(case, charges_fc=[q * (1 - TOL), q * (1 + TOL)], bisect=0)


def bracket_verdict(said: upset.Outcome, got: upset.Outcome) -> str | None:
    """None if the run agrees with the stated figure, else what it found."""
    if said.upset_fc is None:
        return None if got.upset_fc is None else f"upset at {got.upset_fc:.1f} fC, stated none up to {said.survived_fc:g}"
    q = said.critical_fc
    if got.upset_fc is None:
        return f"not upset at {q * (1 + TOL):.2f} fC, stated critical {q:g} fC"
    if got.survived_fc <= 0:
        return f"upset already at {q * (1 - TOL):.2f} fC, stated critical {q:g} fC"
    return None


def by_stimulus(cases: list[upset.Case]) -> list[upset.Case]:
    """Cases of one stimulus next to each other: one strike-free run serves them all."""
    order: dict[tuple, int] = {}
    for c in cases:
        order.setdefault(c.stimulus, len(order))
    return sorted(cases, key=lambda c: order[c.stimulus])


def charge_problems(lab: config.Lab, r: dict, duts: dict[str, upset.Dut], wd: Path, jobs: int = 2,
                    only: set[str] | None = None) -> list[str]:
    """Every stated critical charge (`only`: those case keys) measured again by bracket."""
    strike = R.strike_of(lab)
    out = []
    for c in lab.report["corners"]:
        per_cell: dict[str, list] = {}
        for key, cell, hits, search, heading in R.charge_tables(lab):
            said = r["corners"][c][key]
            for case in H.hold_cases_of(cell, hits, search, strike):
                if only is None or case.key in only:
                    per_cell.setdefault(cell, []).append((heading, said[case.key], bracket(case, said[case.key])))
        for cell, items in per_cell.items():
            got = upset.run(duts[cell], c, by_stimulus([x[2] for x in items]), wd / c / cell, strike, jobs)
            for heading, said, case in items:
                v = bracket_verdict(said, got[case.key])
                if v:
                    label = R._state(SimpleNamespace(info=case.info), not lab.name.startswith("lab5"))
                    out.append(f"{c} {heading.lstrip('# ')} {label}: {v}")
    return out


def _volts(x: float) -> float:
    return max(TOL * abs(x), 0.01)


def sweep_subset(spec: S.SeqSpec, s: dict, charge_fc: float, strike) -> tuple[list[upset.Case], list[str]]:
    """The sweep cases to run at a corner: the named strikes and one per storage node (D and
    phase in turn); and the named strikes the sweep does not have."""
    cases = states.sweep_cases(spec, list(spec.storage), charge_fc, strike)
    named = {s["lo_at"], s["hi_at"], *s["moved"]}
    phases = s["phases"]
    cover = {(n, k % 2, phases[k % len(phases)]) for k, n in enumerate(spec.storage)}
    have = {R.strike_at(c.info) for c in cases}
    pick = [c for c in cases if R.strike_at(c.info) in named
            or (c.info["nodes"][0], c.info["value"], c.info["phase"]) in cover]
    return pick, sorted(named - have)


def sweep_problems(lab: config.Lab, r: dict, dut: upset.Dut, wd: Path, jobs: int = 2,
                   only: set[str] | None = None, corners: list[str] | None = None) -> list[str]:
    """The voted flip-flop's sweep subset (`only`: those strikes; `corners`: those) against
    the stated summary."""
    b = lab.bench
    spec = S.load(b["voted"])
    strike = R.strike_of(lab)
    out = []
    for c in corners or lab.report["corners"]:
        s = r["corners"][c]["sweep_summary"]
        pick, unknown = sweep_subset(spec, s, float(b["sweep_fc"]), strike)
        out += [f"{c} sweep: the report names {u}, not a strike of the sweep" for u in unknown]
        pick = [x for x in pick if only is None or R.strike_at(x.info) in only]
        got = upset.run(dut, c, pick, wd / c / "sweep", strike, jobs) if pick else {}
        for case in pick:
            o, name = got[case.key], R.strike_at(case.info)
            if (o.upset_fc is not None) != (name in s["moved"]):
                out.append(f"{c} sweep {name}: Q {'moved' if o.upset_fc is not None else 'did not move'}, "
                           f"the report says it {'did' if name in s['moved'] else 'did not'}")
            if name == s["lo_at"] and abs(o.node_v[0] - s["lo"]) > _volts(s["lo"]):
                out.append(f"{c} sweep {name}: lowest {o.node_v[0]:.3f} V, stated {s['lo']:.2f}")
            if name == s["hi_at"] and abs(o.node_v[1] - s["hi"]) > _volts(s["hi"]):
                out.append(f"{c} sweep {name}: highest {o.node_v[1]:.3f} V, stated {s['hi']:.2f}")
            if o.node_v[0] < s["lo"] - _volts(s["lo"]) or o.node_v[1] > s["hi"] + _volts(s["hi"]):
                out.append(f"{c} sweep {name}: {o.node_v[0]:.3f} .. {o.node_v[1]:.3f} V, beyond the stated "
                           f"extremes {s['lo']:.2f} .. {s['hi']:.2f}")
    return out


def capture_problems(lab: config.Lab, r: dict, capture_dut: dict[str, tuple], wd: Path,
                     cells: list[str] | None = None, corners: list[str] | None = None) -> list[str]:
    """Each stated capture (`cells`, `corners`: only those) run again."""
    out = []
    for c in corners or lab.report["corners"]:
        for n, said in r["corners"][c]["capture"].items():
            if cells is not None and n not in cells:
                continue
            got = capture.check(capture_dut[n][0], S.load(n), c, wd / c / "capture" / n)
            if len(got) != len(said):
                out.append(f"{c} capture {n}: {len(got)} wrong steps, the report says {len(said)}")
    return out


def recheck(lab: config.Lab, text: str, wd: Path, jobs: int = 2) -> list[str]:
    """Everything wrong with the committed report `text` of lab 5 or 6 (empty: it holds)."""
    setup = R.setup(lab)
    r = claimed(lab, text, setup)
    out = consistency(lab, text, r)
    duts = R.strike_duts(lab, setup)
    out += charge_problems(lab, r, duts, wd / "charges", jobs)
    if not lab.name.startswith("lab5"):
        out += sweep_problems(lab, r, duts[lab.bench["voted"]], wd / "sweep", jobs)
        out += capture_problems(lab, r, setup[2], wd / "capture")
    return out
