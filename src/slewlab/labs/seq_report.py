"""`slewlab lab-report` for labs 5 and 6 ([report] kind = "upset"): the upset figures of the
sequential cells and their timing, written to labs/<lab>/report.md.

The benches run on the cells' schematics while their layouts are pending
(paths.LAYOUT_PENDING), on their extraction once built (seq/extracted.py): lab 5 on the
R+C extraction; lab 6 strikes on the C-only extraction (the voted flip-flop's R+C netlist,
3007 resistors then, took 27 s a strike against 1.9 s: 672 strikes a report) and captures on
the R+C one. The report says which. Timing comes from the committed sequential Liberty views.
"""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

from .. import corners, paths
from ..generator import netlist as gnet
from ..seq import capture, extracted, hardness as H, spec as S, upset
from ..seq.strike import Strike
from ..views import characterize as ch, kitlib, liberty as lb, liberty_seq as LS
from . import config

JOBS = int(os.environ.get("SLEWLAB_JOBS", "3"))
# grid point of the timing summary: 50 ps clock and data slews, 5 fF on Q
SUMMARY_SLEW_NS, SUMMARY_LOAD_PF = 0.05, 0.005


EXTRACTION = {"rc": "R+C extraction", "c": "C-only extraction"}


def dut_of(cell: str, mode: str = "rc", workdir: Path | None = None) -> tuple:
    """(Dut, 'schematic' | 'R+C extraction' | 'C-only extraction'); Magic works in `workdir`
    (default build/seq_extract/<cell>)."""
    if cell in paths.LAYOUT_PENDING:
        return H.schematic_dut(S.load(cell)), "schematic"
    wd = Path(workdir) / cell if workdir else None
    return extracted.extracted_dut(cell, mode=mode, workdir=wd), EXTRACTION[mode]


def device_count(cell: str) -> int:
    """Transistors, sub-cell instances expanded (sub-cells are flat)."""
    spec = S.load(cell)
    n = 0
    for line in spec.schematic.read_text().splitlines():
        w = line.split()
        if not w or not w[0].upper().startswith("X"):
            continue
        model = [t for t in w if "=" not in t][-1]
        n += 1 if model.startswith("sky130_fd_pr__") else \
            len(gnet.parse(S.subcell_source(model, spec), model).devices)
    return n


def strike_of(lab: config.Lab) -> Strike:
    return Strike(*lab.bench["strike_ps"])


def search_of(lab: config.Lab) -> H.Search:
    b = lab.bench
    return H.Search(float(b["q_min_fc"]), float(b["q_max_fc"]), float(b["ratio"]), int(b["bisect"]))


def _fc(o) -> str:
    return f"> {o.survived_fc:.0f} (none)" if o.upset_fc is None else f"{o.critical_fc:.1f}"


NONE_CELL = re.compile(r"> ([0-9.]+) \(none\)")


def parse_fc(key: str, cell: str, info: dict) -> upset.Outcome:
    """A table cell written by _fc as an Outcome with that critical charge (or none up to the
    charge it names); ValueError if it is neither."""
    m = NONE_CELL.fullmatch(cell.strip())
    if m:
        q = float(m.group(1))
        return upset.Outcome(key, None, q, q, dict(info))
    q = float(cell)
    return upset.Outcome(key, q, q, q, dict(info))


def _state(o, ff: bool = False) -> str:
    """Struck nodes, held value, and the clock: a latch's gate open/closed, a flip-flop's
    clock high (master holding, slave open) or low (master open, slave holding)."""
    i = o.info
    clock = ("high" if i["clock"] else "low") if ff else ("open" if i["clock"] else "closed")
    return f"{'+'.join(i['nodes'])} | {i['value']} | {clock}"


def charge_check(res: dict) -> float:
    """Largest relative gap between the integrated and the asked charge (deciding trials)."""
    worst = 0.0
    for o in res.values():
        asked = o.upset_fc if o.upset_fc is not None else o.survived_fc
        if asked:
            worst = max(worst, abs(o.integrated_fc / asked - 1))
    return worst


def timing_row(cell: str, corner: str, views: Path = lb.VIEWS) -> dict | None:
    """Setup, hold (D rising / falling), clock-to-Q (rise / fall) at the summary point."""
    p = LS.lib_path(corner, views)
    if not p.exists():
        return None
    lib = lb.parse(p.read_text())
    cells = {c.name: c for c in lib.find("cell")}
    if cell not in cells:
        return None
    c = cells[cell]
    out = {}
    spec = S.load(cell)
    for t in c.one("pin", spec.data).find("timing"):
        kind = t.attrs["timing_type"].split("_")[0]
        for d in ("rise", "fall"):
            out[f"{kind}_{d}"] = lb.lookup(lb.table(t.one(f"{d}_constraint")), SUMMARY_SLEW_NS, SUMMARY_SLEW_NS)
    for t in c.one("pin", spec.output).find("timing"):
        if t.attrs["related_pin"] == spec.clock:
            for d in ("rise", "fall"):
                out[f"c2q_{d}"] = lb.lookup(lb.table(t.one(f"cell_{d}")), SUMMARY_SLEW_NS, SUMMARY_LOAD_PF)
    mpw = c.one("pin", spec.clock).one("timing")
    for kind, key in (("rise_constraint", "mpw_high"), ("fall_constraint", "mpw_low")):
        if mpw.find(kind):
            out[key] = lookup1(mpw.one(kind), SUMMARY_SLEW_NS)
    return out


def lookup1(g: lb.Group, x: float) -> float:
    """Linear interpolation in a one-index table (clamped to its ends)."""
    xs = [float(v) for v in g.complex["index_1"][0][0].split(",")]
    ys = [float(v) for v in g.complex["values"][0][0].split(",")]
    if x <= xs[0]:
        return ys[0]
    for k in range(len(xs) - 1):
        if x <= xs[k + 1]:
            return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])
    return ys[-1]


def timing_md(cells: list[str], corners: list[str]) -> list[str]:
    L = ["## Timing (Liberty views `views/slewlab_seq__<corner>.lib`)", "",
         f"At {SUMMARY_SLEW_NS * 1000:.0f} ps clock and data slews and {SUMMARY_LOAD_PF * 1000:.0f} fF "
         "on Q, in ps (setup/hold: D rising / falling; a latch against its closing edge).", "",
         "| cell | corner | setup | hold | clock-to-Q rise / fall | min pulse high / low |",
         "|---|---|---|---|---|---|"]
    for cell in cells:
        for lc in corners:
            r = timing_row(cell, lc)
            if r is None:
                L.append(f"| {cell} | {lc} | not characterised | | | |")
                continue
            ps = lambda k: f"{r[k] * 1000:.0f}" if k in r else "-"   # noqa: E731
            L.append(f"| {cell} | {lc} | {ps('setup_rise')} / {ps('setup_fall')} | {ps('hold_rise')} / "
                     f"{ps('hold_fall')} | {ps('c2q_rise')} / {ps('c2q_fall')} | {ps('mpw_high')} / {ps('mpw_low')} |")
    return L + [""]


# ------------------------------------------------------------------ lab 5


def charge_tables(lab: config.Lab) -> list[tuple[str, str, str, H.Search, str]]:
    """(key, cell, hits, search, heading) of each critical-charge table of lab 5 or 6: what
    lab5/lab6 measure, their reports print and seq_recheck.py checks."""
    b = lab.bench
    if lab.name.startswith("lab5"):
        se = search_of(lab)
        return [("base", b["baseline"], "single", se, f"## {b['baseline']}: critical charge per storage node"),
                ("dice", b["hardened"], "single", se, f"## {b['hardened']}: single-node strikes"),
                ("pairs", b["hardened"], "pair", se, f"## {b['hardened']}: node pairs struck together")]
    return [("plain", b["plain"], "single", FF_SEARCH, f"### {b['plain']}"),
            ("dice", b["dice"], "single", FF_SEARCH, f"### {b['dice']}")]


def lab5_setup(lab: config.Lab, workdir: Path | None = None) -> tuple[dict, dict[str, upset.Dut]]:
    """What lab 5's report states besides its measurements, and the benches' netlist per cell
    (extracted in `workdir`, default build/seq_extract)."""
    st, se = strike_of(lab), search_of(lab)
    r = {"strike_ps": [st.tau_rise_ps, st.tau_fall_ps], "search": vars(se) | {"charges": se.charges},
         "devices": {n: device_count(n) for n in S.seq_cells()}, "corners": {}}
    duts = {}
    for _, cell, _, _, _ in charge_tables(lab):
        if cell not in duts:
            duts[cell], r["netlist"] = dut_of(cell, "rc", workdir)
            r.setdefault("netlists", {})[cell] = r["netlist"]
    return r, duts


def lab5(lab: config.Lab, wd: Path) -> dict:
    r, duts = lab5_setup(lab)
    st = strike_of(lab)
    for corner in lab.report["corners"]:
        row = {}
        for key, cell, hits, search, _ in charge_tables(lab):
            row[key] = H.critical_charges(cell, corner, hits, search, st, wd / corner / key, JOBS, duts[cell])
        r["corners"][corner] = row
    return r


def _outcome_rows(rs: dict[str, dict], key: str, ff: bool = False) -> list[str]:
    corners = list(rs)
    keys = list(rs[corners[0]][key])
    L = [f"| nodes | value | {'clock' if ff else 'gate'} | " + " | ".join(f"{c} (fC)" for c in corners) + " |",
         "|---|---|---|" + "---|" * len(corners)]
    for k in keys:
        o0 = rs[corners[0]][key][k]
        L.append(f"| {_state(o0, ff)} | " + " | ".join(_fc(rs[c][key][k]) for c in corners) + " |")
    return L


def min_critical(res: dict) -> float | None:
    qs = [o.critical_fc for o in res.values() if o.critical_fc is not None]
    return min(qs) if qs else None


def flipping_pairs(res: dict) -> dict[tuple[str, ...], float]:
    """Pair -> smallest critical charge over values and gate states (pairs that flip)."""
    out = {}
    for o in res.values():
        if o.critical_fc is not None:
            k = tuple(o.info["nodes"])
            out[k] = min(out.get(k, o.critical_fc), o.critical_fc)
    return dict(sorted(out.items(), key=lambda kv: kv[1]))


def place_pairs(cell: str) -> list[tuple[str, ...]]:
    import tomllib
    p = paths.CELLS / cell / f"{cell}.place.toml"
    return [tuple(x) for x in tomllib.loads(p.read_text()).get("apart", [])] if p.exists() else []


def distances_md(cell: str) -> list[str]:
    """Drain-contact distances of the apart pairs in the built layout (seq/pairs_layout.py)."""
    from ..seq import pairs_layout
    from ..verify import cell as vcell
    if cell in paths.LAYOUT_PENDING:
        return ["Distances between the drains of these pairs in the layout: the layout is pending "
                "(second-version generator)."]
    d, best = pairs_layout.distances(vcell.gds(cell), cell)
    s, _ = pairs_layout.sensitive_distances(vcell.gds(cell), cell)
    L = ["Distances between the pairs' drain contacts in the layout (edge to edge, um): any drain "
         "of one node to any drain of the other, and the diffusions one strike can upset together "
         "(same-level nodes n with n and p with p, opposite-level nodes n with p: what the "
         "generator's placement keeps apart, generator/apart.py). The best the cell's width allows "
         f"(its two drain contacts farthest apart): {best:.2f} um.", "",
         "| pair | any drains um | sensitive drains um | sensitive / best |", "|---|---|---|---|"]
    return L + [f"| {a}+{b} | {v:.2f} | {s[(a, b)]:.2f} | {s[(a, b)] / best:.2f} |" for (a, b), v in d.items()]


def _netlists(r: dict) -> str:
    """Which netlist each cell's benches ran on: its R+C extraction once built, else its
    schematic (layout pending)."""
    per = r.get("netlists") or {}
    if not per:
        return f"the cells' {r['netlist']}s"
    return "; ".join(f"{c}: its {k}" + (" (layout pending, paths.LAYOUT_PENDING)" if k == "schematic"
                                         else " (generated layout)") for c, k in per.items())


def charge_gap(r: dict) -> float:
    """Largest gap between the integrated and the asked charge over every deciding trial: from
    the outcomes, or as a report read back states it (seq_recheck.claimed: its outcomes hold no
    integrated charge)."""
    if "charge_gap" in r:
        return r["charge_gap"]
    return max(charge_check(x) for c in r["corners"].values() for x in c.values())


CHARGE_GAP = re.compile(r"largest gap to the asked charge over the deciding trials: ([0-9.]+) %")


def lab5_md(lab: config.Lab, r: dict) -> str:
    b, rs = lab.bench, r["corners"]
    tr, tf = r["strike_ps"]
    corners = list(rs)
    head = {key: heading for key, _, _, _, heading in charge_tables(lab)}
    L = [f"# Lab 5 report: upset hardness of {b['baseline']} and {b['hardened']}", "",
         "Regenerated by `slewlab lab-report lab5_dice_latch`. Netlists: " + _netlists(r)
         + ". ngspice, sky130 models.", "",
         "## Strike", "",
         f"A double-exponential current I(t) = I0 (exp(-t/{tf:g} ps) - exp(-t/{tr:g} ps)) out of a node "
         f"at 1 (into a node at 0): rise {tr:g} ps, fall (collection) {tf:g} ps; Q = I0 ({tf:g} - {tr:g}) ps. "
         "Each deck integrates the current it injected; largest gap to the asked charge over the "
         f"deciding trials: {100 * charge_gap(r):.2f} %.",
         "", f"Search per case: charges {r['search']['charges'][0]:g} x {r['search']['ratio']:g}^k up to "
         f"{r['search']['q_max_fc']:g} fC until the cell is upset, then {r['search']['bisect']} bisection "
         "steps; the critical charge is the middle of the last bracket. Upset: a storage node or Q on "
         "the other side of VDD/2 at the end (the strike died away) than without the strike. The latch "
         "holds D = v with the gate closed (D then turns to !v) or open (D = v).", "",
         "## Transistors", "", "| cell | transistors |", "|---|---|"]
    L += [f"| {n} | {k} |" for n, k in r["devices"].items()] + [""]
    L += [head["base"], ""] + _outcome_rows(rs, "base") + [""]
    L += [head["dice"], ""] + _outcome_rows(rs, "dice") + [""]
    for c in corners:
        base, dice = min_critical(rs[c]["base"]), min_critical(rs[c]["dice"])
        top = max(o.survived_fc for o in rs[c]["dice"].values())
        ratio = (f"{top / base:.0f}x the baseline's smallest critical charge ({base:.1f} fC) without an upset"
                 if dice is None else f"upset at {dice:.1f} fC = {dice / base:.1f}x the baseline's {base:.1f} fC")
        L.append(f"- {c}: every single-node strike up to {top:.0f} fC: {ratio} "
                 f"(required: {b['hardness_factor']}x).")
    L += ["", head["pairs"], ""] + _outcome_rows(rs, "pairs") + [""]
    worst = {}
    for c in corners:
        for k, q in flipping_pairs(rs[c]["pairs"]).items():
            worst[k] = min(worst.get(k, q), q)
    L.append("Pairs that upset the latch (smallest critical charge over values, gate states and "
             "corners): " + ", ".join(f"{'+'.join(k)} {q:.1f} fC" for k, q in sorted(worst.items(), key=lambda x: x[1])) + ".")
    have = set(map(frozenset, place_pairs(b["hardened"])))
    want = set(map(frozenset, worst))
    L.append(f"`cells/{b['hardened']}/{b['hardened']}.place.toml` lists "
             + ("exactly these pairs (apart = ...)." if have == want else
                f"other pairs: missing {sorted(map(sorted, want - have))}, extra {sorted(map(sorted, have - want))}."))
    L += [""] + distances_md(b["hardened"]) + [""]
    L += timing_md([b["baseline"], b["hardened"]], list(ch.CORNERS))
    return "\n".join(L)


# ------------------------------------------------------------------ lab 6

FF_SEARCH = H.Search(10.0, 1000.0, 2.0, 7)   # flip-flops: a coarser ladder, then bisection


def lab6_setup(lab: config.Lab, workdir: Path | None = None) -> tuple[dict, dict[str, tuple], dict[str, tuple]]:
    """What lab 6's report states besides its measurements, and each cell's (Dut, netlist
    kind) for the strikes and for the capture (extracted in `workdir`)."""
    b, st = lab.bench, strike_of(lab)
    r = {"strike_ps": [st.tau_rise_ps, st.tau_fall_ps], "sweep_fc": float(b["sweep_fc"]),
         "search": vars(FF_SEARCH) | {"charges": FF_SEARCH.charges},
         "devices": {n: device_count(n) for n in (b["plain"], b["dice"], b["voted"])}, "corners": {}}
    strike_dut = {n: dut_of(n, "c", workdir) for n in (b["plain"], b["dice"], b["voted"])}
    capture_dut = {n: dut_of(n, "rc", workdir) for n in strike_dut}
    r["netlists"] = {n: {"strikes": strike_dut[n][1], "capture": capture_dut[n][1]} for n in strike_dut}
    r["areas"] = areas(lab)
    return r, strike_dut, capture_dut


def setup(lab: config.Lab, workdir: Path | None = None) -> tuple:
    """lab5_setup or lab6_setup, as the lab is."""
    return lab5_setup(lab, workdir) if lab.name.startswith("lab5") else lab6_setup(lab, workdir)


def strike_duts(lab: config.Lab, st: tuple) -> dict[str, upset.Dut]:
    """Cell -> the Dut its strikes run on, from a setup (lab 6's also names the netlist kind)."""
    return st[1] if lab.name.startswith("lab5") else {n: d for n, (d, _) in st[1].items()}


def lab6(lab: config.Lab, wd: Path) -> dict:
    b, st = lab.bench, strike_of(lab)
    r, strike_dut, capture_dut = lab6_setup(lab)
    for corner in lab.report["corners"]:
        row = {}
        for key, cell, hits, search, _ in charge_tables(lab):
            row[key] = H.critical_charges(cell, corner, hits, search, st, wd / corner / key, JOBS,
                                          strike_dut[cell][0])
        row["sweep"] = H.voted_sweep(b["voted"], corner, float(b["sweep_fc"]), strike=st,
                                     workdir=wd / corner / "sweep", jobs=JOBS, dut=strike_dut[b["voted"]][0])
        row["capture"] = {n: capture.check(capture_dut[n][0], S.load(n), corner, wd / corner / "capture" / n)
                          for n in capture_dut}
        r["corners"][corner] = row
    return r


def kit_area(cell: str) -> float:
    """Area of a kit cell from the kit's tt Liberty file (read at run time)."""
    text = kitlib.lib_file(corners.by_key("tt").name).read_text()
    m = re.search(r'cell \("' + re.escape(cell) + r'"\)\s*\{.*?\barea\s*:\s*([0-9.]+)', text, re.S)
    if not m:
        raise ValueError(f"{cell}: no area in the kit's Liberty file")
    return float(m.group(1))


def areas(lab: config.Lab) -> dict[str, float | None]:
    b = lab.bench
    out = {n: LS.area_of(n) for n in (b["plain"], b["dice"], b["voted"])}
    out[b["kit_dff"]] = kit_area(b["kit_dff"])
    w, h = b["rhbd_tmrdff_um"]
    out["sky130RHBDlib TMRDFFQX1"] = w * h
    return out


def strike_at(info: dict) -> str:
    """A sweep strike named as the report names it: 'XFA.MX1 D=0 +0.25'."""
    return f"{info['nodes'][0]} D={info['value']} {info['phase']:+.2f}"


def sweep_summary(res: dict[str, upset.Outcome]) -> dict:
    """What the report prints of a corner's sweep: the strikes, those that moved Q, and the
    struck node's lowest and highest voltage with the strike that reached each."""
    lo = min(res.values(), key=lambda o: o.node_v[0])
    hi = max(res.values(), key=lambda o: o.node_v[1])
    return {"strikes": len(res), "phases": sorted({o.info["phase"] for o in res.values()}),
            "moved": [strike_at(o.info) for o in res.values() if o.upset_fc is not None],
            "lo": lo.node_v[0], "hi": hi.node_v[1], "lo_at": strike_at(lo.info), "hi_at": strike_at(hi.info)}


def summaries(rs: dict) -> dict[str, dict]:
    """Each corner's sweep summary (measured outcomes, or the figures read from a report)."""
    return {c: row["sweep_summary"] if "sweep_summary" in row else sweep_summary(row["sweep"])
            for c, row in rs.items()}


SWEEP_HEAD = "| corner | strikes | Q moved | struck-node extremes (V) | lowest at | highest at |"


def _sweep_md(sums: dict[str, dict]) -> list[str]:
    L = [SWEEP_HEAD, "|---|---|---|---|---|---|"]
    for c, s in sums.items():
        L.append(f"| {c} | {s['strikes']} | {len(s['moved'])} | {s['lo']:.2f} .. {s['hi']:.2f} | "
                 f"{s['lo_at']} | {s['hi_at']} |")
    L += [""] + [f"- {c}: {m}: Q moved" for c, s in sums.items() for m in s["moved"]]
    return L


def _lab6_netlists(r: dict) -> str:
    """Which netlist the strikes and the captures ran on, per cell."""
    per = r["netlists"]
    if len({(v["strikes"], v["capture"]) for v in per.values()}) == 1:
        v = next(iter(per.values()))
        return (f"the cells' layouts, Magic {v['strikes']} for the strikes (R+C took 14x as long a "
                f"strike on the voted flip-flop) and {v['capture']} for the clock-edge capture")
    return "; ".join(f"{c}: strikes on its {v['strikes']}, capture on its {v['capture']}" for c, v in per.items())


def lab6_md(lab: config.Lab, r: dict) -> str:
    b, rs = lab.bench, r["corners"]
    tr, tf = r["strike_ps"]
    n_nodes = len(S.load(b["voted"]).storage)
    head = {key: heading for key, _, _, _, heading in charge_tables(lab)}
    L = [f"# Lab 6 report: the voted flip-flop {b['voted']}", "",
         "Regenerated by `slewlab lab-report lab6_voted_ff`. Netlists: " + _lab6_netlists(r)
         + ". Strike as in lab 5: double "
         f"exponential, rise {tr:g} ps, fall {tf:g} ps, charge checked by integration.", "",
         "## Transistors", "", "| cell | transistors |", "|---|---|"]
    L += [f"| {n} | {k} |" for n, k in r["devices"].items()] + [""]
    L += [f"## Single-node strikes on the flip-flops (clock held high or low after a capture)", "",
          f"Charges {r['search']['charges'][0]:g} x {r['search']['ratio']:g}^k up to "
          f"{r['search']['q_max_fc']:g} fC, then bisection.", "",
          head["plain"], ""] + _outcome_rows(rs, "plain", True) + ["", head["dice"], ""]
    L += _outcome_rows(rs, "dice", True) + [""]
    sums = summaries(rs)
    phases = next(iter(sums.values()))["phases"]
    L += [f"## {b['voted']}: upset sweep", "",
          f"One strike of {r['sweep_fc']:g} fC on each of the {n_nodes} storage nodes (master and slave "
          "DICE nodes of the three copies), D held at 0 and at 1 under a running clock (period "
          f"2 ns), the strike at phases {', '.join(f'{p:+.2f}' for p in phases)} of the period after "
          "a rising edge (0: at the edge). Pass: Q never crosses VDD/2 from the strike to 0.8 ns "
          "after it died away. The extremes name the strike that reached them (node, D, phase).", ""]
    L += _sweep_md(sums) + [""]
    L += ["## Clock-edge capture (transistor level)", "",
          "| cell | " + " | ".join(rs) + " |", "|---|" + "---|" * len(rs)]
    for n in rs[next(iter(rs))]["capture"]:
        L.append(f"| {n} | " + " | ".join("every step right" if not rs[c]["capture"][n] else
                                          f"{len(rs[c]['capture'][n])} wrong" for c in rs) + " |")
    L += ["", "## Area", "", "| cell | area um^2 | / plain flip-flop |", "|---|---|---|"]
    plain = r["areas"][b["plain"]]
    for n, a in r["areas"].items():
        L.append(f"| {n} | {'layout pending' if a is None else f'{a:.2f}'} | "
                 f"{'-' if a is None or plain is None else f'{a / plain:.2f}'} |")
    L += [""] + timing_md([b["plain"], b["dice"], b["voted"]], list(ch.CORNERS))
    return "\n".join(L)


# ------------------------------------------------------------------ write


def _jsonable(r):
    if isinstance(r, dict):
        return {str(k): _jsonable(v) for k, v in r.items()}
    if isinstance(r, (list, tuple)):
        return [_jsonable(v) for v in r]
    if hasattr(r, "__dataclass_fields__"):
        return _jsonable(vars(r))
    return r


def _outcomes(d):
    """figures.json back into Outcomes (dicts with the Outcome fields)."""
    if isinstance(d, dict) and {"key", "upset_fc", "survived_fc"} <= d.keys():
        return upset.Outcome(d["key"], d["upset_fc"], d["survived_fc"], d["integrated_fc"], d["info"],
                             tuple(d["node_v"]))
    if isinstance(d, dict):
        return {k: _outcomes(v) for k, v in d.items()}
    return d


def markdown(lab: config.Lab, r: dict) -> str:
    return lab5_md(lab, r) if lab.name.startswith("lab5") else lab6_md(lab, r)


def measure(lab: config.Lab, wd: Path | None = None) -> tuple[dict, str]:
    """Every figure of lab 5 or 6 measured in `wd` (default build/lab-report/<lab>), as
    figures.json keeps them, and the report text; no report written."""
    wd = Path(wd or paths.BUILD / "lab-report" / lab.name)
    wd.mkdir(parents=True, exist_ok=True)
    r = lab5(lab, wd) if lab.name.startswith("lab5") else lab6(lab, wd)
    r = json.loads(json.dumps(_jsonable(r)))
    return r, markdown(lab, _outcomes(r)) + "\n"


def write(lab: config.Lab, out: Path | None = None, measure_again: bool = True) -> str:
    """Measure (or, measure_again=False, re-read build/lab-report/<lab>/figures.json) and
    write the report."""
    wd = paths.BUILD / "lab-report" / lab.name
    fig = wd / "figures.json"
    if measure_again:
        r, text = measure(lab, wd)
        fig.write_text(json.dumps(r, indent=1))
    elif not fig.exists():
        raise FileNotFoundError(f"{fig} missing: run `slewlab lab-report {lab.name}` first")
    else:
        text = markdown(lab, _outcomes(json.loads(fig.read_text()))) + "\n"
    Path(out or lab.folder / "report.md").write_text(text)
    return text.removesuffix("\n")
