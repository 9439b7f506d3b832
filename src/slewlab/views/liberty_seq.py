"""Liberty groups of the sequential cells (latch / ff), from characterize_seq.SeqChar.

The library head is liberty.py's (same units, thresholds, operating conditions); the
templates below are added for constraint and input-pin power tables. The sequential cells
have their own file, views/slewlab_seq__<corner>.lib (their characterisation takes hours of
ngspice, the combinational library's minutes): from the schematic while a cell's layout is
pending (paths.LAYOUT_PENDING), from its extraction (NETLIST: R+C unless stated), with the
layout's area, once built.
"""
from __future__ import annotations

import os
import re
import time
from pathlib import Path

from .. import corners as _corners, paths
from . import characterize as ch
from . import characterize_seq as cs
from . import liberty as lb
from . import limits
from .liberty import fmt

SEQ_LIB = "slewlab_seq"
# Corners without a sequential Liberty file yet, and why (stated, tested, in the README): none
# since the leakage operating points settle before the DC solve (timing.settle_deck).
NOT_YET: dict[str, str] = {}

# Built cells characterised on Magic's C-only extraction (devices and parasitic C, no R),
# not on R+C, and why: on R+C one transient of the voted flip-flop (3007 resistors then, 2970 today) took 14x
# as long as on C-only (27 s against 1.9 s a strike), which would be days of CPU; the
# schematic-level run of the two already took 191.6 CPU-minutes for three corners.
# Both at three corners on C-only: 7586 s on 2 jobs (12533 CPU s) on a machine shared with
# other jobs (load average 10-35 on 8 cores). The clock-edge capture of both is checked on
# R+C at every corner (test_seq_layout).
NETLIST: dict[str, str] = {"slewlab_dicedff_1": "c", "slewlab_tmrdff_1": "c"}


def netlist_mode(name: str) -> str:
    """The netlist a built cell's Liberty comes from: 'rc', 'c' (extractions) or
    'schematic' (NETLIST)."""
    return NETLIST.get(name, "rc")


def corners() -> list[str]:
    """The corners whose sequential Liberty file is written and checked."""
    return [c for c in ch.CORNERS if c not in NOT_YET]


_written_corners = corners     # generate() takes a `corners` argument
SETUP_HOLD_T, MPW_T, PIN_POWER_T = "vio_3_3_1", "constraint_3_0_1", "power_inputs_1"


def lib_path(corner: str, outdir: Path = lb.VIEWS) -> Path:
    return Path(outdir) / f"{SEQ_LIB}__{corner}.lib"


def templates() -> list[str]:
    n3 = ", ".join(str(k) for k in range(1, len(cs.CONS_IDX) + 1))
    n7 = ", ".join(str(k) for k in range(1, ch.N_GRID + 1))
    return [f"    lu_table_template (\"{SETUP_HOLD_T}\") {{",
            "        variable_1 : \"related_pin_transition\";",
            "        variable_2 : \"constrained_pin_transition\";",
            f"        index_1 (\"{n3}\");", f"        index_2 (\"{n3}\");", "    }",
            f"    lu_table_template (\"{MPW_T}\") {{",
            "        variable_1 : \"related_pin_transition\";",
            f"        index_1 (\"{n3}\");", "    }",
            f"    power_lut_template (\"{PIN_POWER_T}\") {{",
            "        variable_1 : \"input_transition_time\";",
            f"        index_1 (\"{n7}\");", "    }"]


def _vec(kind: str, template: str, index: list[float], values: list[float], ind: str) -> list[str]:
    return [f"{ind}{kind} (\"{template}\") {{",
            f"{ind}    index_1(\"{', '.join(fmt(s) for s in index)}\");",
            f"{ind}    values(\"{', '.join(fmt(v) for v in values)}\");", f"{ind}}}"]


def _table2(kind: str, axis: list[float], vals: list[list[float]], ind: str) -> list[str]:
    rows = [f"\"{', '.join(fmt(v) for v in row)}\"" for row in vals]
    return [f"{ind}{kind} (\"{SETUP_HOLD_T}\") {{",
            f"{ind}    index_1(\"{', '.join(fmt(s) for s in axis)}\");",
            f"{ind}    index_2(\"{', '.join(fmt(s) for s in axis)}\");",
            f"{ind}    values(" + (", \\\n" + ind + "           ").join(rows) + ");", f"{ind}}}"]


def state_when(c, st: tuple[int, int, int]) -> str:
    """The `when` of a (clock, D, Q) state; c: a SeqChar or a SeqSpec (its pin names)."""
    clk, d, q = st
    lits = [(c.clock, clk), (c.data, d), (c.output, q)]
    return "&".join(p if v else f"!{p}" for p, v in lits)


def _clock_pin(c: cs.SeqChar, ind: str) -> list[str]:
    i2, i3 = ind + "    ", ind + "        "
    rc, fc = c.caps[c.clock]
    L = [f"{ind}pin (\"{c.clock}\") {{", f"{i2}direction : \"input\";", f"{i2}clock : \"true\";",
         f"{i2}capacitance : {fmt((rc + fc) / 2)};", f"{i2}rise_capacitance : {fmt(rc)};",
         f"{i2}fall_capacitance : {fmt(fc)};", f"{i2}max_transition : {fmt(c.slews[-1])};",
         f"{i2}related_ground_pin : \"VGND\";", f"{i2}related_power_pin : \"VPWR\";",
         f"{i2}internal_power () {{"]
    for d in ("rise", "fall"):
        L += _vec(f"{d}_power", PIN_POWER_T, c.slews, c.clock_power[d], i3)
    L += [f"{i2}}}", f"{i2}timing () {{", f"{i3}related_pin : \"{c.clock}\";",
          f"{i3}timing_type : \"min_pulse_width\";"]
    # rise_constraint: the pulse at the clock's high level, fall_constraint: at its low level
    for lv, kind in ((1, "rise_constraint"), (0, "fall_constraint")):
        if lv in c.mpw:
            L += _vec(kind, MPW_T, c.cons_slews, [x.value for x in c.mpw[lv]], i3)
    L += [f"{i2}}}", f"{ind}}}"]
    return L


def _data_pin(c: cs.SeqChar, ind: str) -> list[str]:
    i2, i3 = ind + "    ", ind + "        "
    rc, fc = c.caps[c.data]
    # a flip-flop is constrained at its capturing edge, a latch at its closing edge
    edge = ("rising" if c.active else "falling") if c.kind == "ff" else ("falling" if c.active else "rising")
    L = [f"{ind}pin (\"{c.data}\") {{", f"{i2}direction : \"input\";",
         f"{i2}capacitance : {fmt((rc + fc) / 2)};", f"{i2}rise_capacitance : {fmt(rc)};",
         f"{i2}fall_capacitance : {fmt(fc)};", f"{i2}max_transition : {fmt(c.slews[-1])};",
         f"{i2}related_ground_pin : \"VGND\";", f"{i2}related_power_pin : \"VPWR\";",
         f"{i2}internal_power () {{"]
    for d in ("rise", "fall"):
        L += _vec(f"{d}_power", PIN_POWER_T, c.slews, c.data_power[d], i3)
    L.append(f"{i2}}}")
    for kind, tab in (("setup", c.setup), ("hold", c.hold)):
        L += [f"{i2}timing () {{", f"{i3}related_pin : \"{c.clock}\";",
              f"{i3}timing_type : \"{kind}_{edge}\";"]
        for d in ("rise", "fall"):
            L += _table2(f"{d}_constraint", c.cons_slews, [[x.value for x in row] for row in tab[d]], i3)
        L.append(f"{i2}}}")
    L.append(f"{ind}}}")
    return L


def _arc(c: cs.SeqChar, related: str, tables: dict, sense: str, ttype: str, ind: str) -> list[str]:
    i2 = ind + "    "
    L = [f"{ind}timing () {{", f"{i2}related_pin : \"{related}\";", f"{i2}timing_sense : \"{sense}\";",
         f"{i2}timing_type : \"{ttype}\";"]
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        L += lb._table(kind, "del_1_7_7", c.slews, c.loads, tables[kind], i2)
    L.append(f"{ind}}}")
    return L


def _power(c: cs.SeqChar, related: str, tables: dict, ind: str) -> list[str]:
    L = [f"{ind}internal_power () {{", f"{ind}    related_pin : \"{related}\";"]
    for kind in ("rise_power", "fall_power"):
        L += lb._table(kind, "power_outputs_1", c.slews, c.loads, tables[kind], ind + "    ")
    return L + [f"{ind}}}"]


def _output_pin(c: cs.SeqChar, ind: str) -> list[str]:
    i2 = ind + "    "
    edge = "rising_edge" if c.active else "falling_edge"
    L = [f"{ind}pin (\"{c.output}\") {{", f"{i2}direction : \"output\";", f"{i2}function : \"IQ\";",
         f"{i2}max_capacitance : {fmt(c.loads[-1])};", f"{i2}power_down_function : \"(!VPWR + VGND)\";",
         f"{i2}related_ground_pin : \"VGND\";", f"{i2}related_power_pin : \"VPWR\";"]
    L += _arc(c, c.clock, c.clk_arc, "non_unate", edge, i2)
    L += _power(c, c.clock, c.clk_arc, i2)
    if c.kind == "latch":
        L += _arc(c, c.data, c.data_arc, "positive_unate", "combinational", i2)
        L += _power(c, c.data, c.data_arc, i2)
    return L + [f"{ind}}}"]


def cell_text(c: cs.SeqChar, area: float | None) -> list[str]:
    ind = "        "
    L = [f"    cell (\"{c.name}\") {{"]
    L.append(f"{ind}area : {fmt(area)};" if area is not None else
             f"{ind}/* area: the layout is pending (schematic-level characterisation) */")
    L.append(f"{ind}cell_footprint : \"{lb.footprint(c.name)}\";")
    leak = {s: (0.0 if abs(v) < lb.LEAK_FLOOR_NW else v) for s, v in c.leakage_nw.items()}
    L.append(f"{ind}cell_leakage_power : {fmt(sum(leak.values()) / len(leak))};")
    for s in sorted(leak, reverse=True):
        L += [f"{ind}leakage_power () {{", f"{ind}    value : {fmt(leak[s])};",
              f"{ind}    when : \"{state_when(c, s)}\";", f"{ind}}}"]
    clk = c.clock if c.active else f"!{c.clock}"
    if c.kind == "ff":
        L += [f"{ind}ff (\"IQ\",\"IQ_N\") {{", f"{ind}    clocked_on : \"{clk}\";",
              f"{ind}    next_state : \"{c.data}\";", f"{ind}}}"]
    else:
        L += [f"{ind}latch (\"IQ\",\"IQ_N\") {{", f"{ind}    enable : \"{clk}\";",
              f"{ind}    data_in : \"{c.data}\";", f"{ind}}}"]
    L += lb._pg_pins(ind, paths.power_ports(c.name))
    L += _clock_pin(c, ind) + _data_pin(c, ind) + _output_pin(c, ind)
    L.append("    }")
    return L


def library_text(corner: str, chars: dict[str, cs.SeqChar], areas: dict[str, float | None]) -> str:
    """liberty.py's library head (no cells) + the sequential templates and cells."""
    head = lb.library_text(corner, {}, {}).rstrip()
    if not head.endswith("}"):
        raise ValueError("liberty head: unexpected end")
    head = head[:-1].rstrip().replace(f"library (\"{lb.LIB}__{corner}\")", f"library (\"{SEQ_LIB}__{corner}\")", 1)
    L = [head] + templates()
    for name in sorted(chars):
        L.append("")
        L += cell_text(chars[name], areas.get(name))
    L.append("}")
    return "\n".join(L) + "\n"


def cell_groups(text: str) -> dict[str, str]:
    """{cell: its whole `cell ("...") { ... }` group} of a Liberty text, by brace matching."""
    out = {}
    for m in re.finditer(r'^ *cell \("(\w+)"\) \{', text, re.M):
        depth, i = 0, m.end() - 1
        while True:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
            if depth == 0:
                break
        out[m.group(1)] = text[m.start():i]
    return out


def merged(old: str, new: str) -> str:
    """`new` (some cells characterised again) with the cells of `old` that it lacks, so
    that characterising one cell keeps the others of the committed file."""
    groups = {**cell_groups(old), **cell_groups(new)}
    first = re.search(r'^ *cell \("', new, re.M)
    head = new[:first.start()].rstrip() if first else new.rstrip()[:-1].rstrip()
    body = "\n\n".join(groups[n] for n in sorted(groups))
    return f"{head}\n\n{body}\n}}\n"


def area_of(name: str) -> float | None:
    """The layout's area once it is built, else None (pending)."""
    try:
        return lb.cell_area(name)
    except FileNotFoundError:
        return None


def generate(jobs: int = os.cpu_count() or 2, outdir: Path = lb.VIEWS, workdir: Path | None = None,
             names: list[str] | None = None, corners: list[str] | None = None, log=print) -> lb.Run:
    t0 = time.perf_counter()
    from ..seq import extracted, spec as S
    names = names or S.seq_cells()
    built = [n for n in names if n not in paths.LAYOUT_PENDING and netlist_mode(n) != "schematic"]
    duts = {n: extracted.extracted_dut(n, mode=netlist_mode(n)) for n in built}
    chars = cs.characterize(names, corners, jobs, workdir, duts, log=log)
    areas = {n: area_of(n) for n in names}
    files = []
    subset = set(names) != set(S.seq_cells())   # the others' groups come from the file
    for corner, cc in chars.items():
        p = lib_path(corner, outdir)
        p.parent.mkdir(parents=True, exist_ok=True)
        text = library_text(corner, cc, areas)
        p.write_text(merged(p.read_text(), text) if subset and p.exists() else text)
        files.append(p)
    if all(lib_path(c, outdir).exists() for c in _written_corners()):
        apply_limits(outdir)
    else:
        log("max_capacitance not yet set from every corner: run the missing corners")
    return lb.Run(files, time.perf_counter() - t0, 0, chars)


def limits_of(libs: list[lb.Group]) -> dict[str, float]:
    """{cell: max_capacitance} from the transition tables of every corner's file (the
    tightest corner's, as views/limits.py does for the combinational cells)."""
    out: dict[str, float] = {}
    for lib in libs:
        tmax = float(lib.attrs["default_max_transition"])
        for cell in lib.find("cell"):
            for pin in cell.find("pin"):
                if pin.attrs.get("direction") != "output":
                    continue
                for t in pin.find("timing"):
                    for kind in limits.TRANSITIONS:
                        tab = lb.table(t.one(kind))
                        lim = limits.table_limit(tab.index_2, tab.values, tmax)
                        out[cell.name] = min(out.get(cell.name, lim), lim)
    return {n: limits.floor_sig(v) for n, v in out.items()}


def apply_limits(outdir: Path = lb.VIEWS) -> dict[str, float]:
    """Rewrite each output's max_capacitance in every corner's file with the limit that
    holds at all corners."""
    files = [lib_path(c, outdir) for c in corners()]
    caps = limits_of([lb.parse(f.read_text()) for f in files])
    for f in files:
        cell, lines = None, f.read_text().splitlines(keepends=True)
        for i, ln in enumerate(lines):
            m = re.match(r'\s*cell \("(\w+)"\)', ln)
            if m:
                cell = m.group(1)
            elif "max_capacitance :" in ln and cell in caps:
                lines[i] = re.sub(r"max_capacitance : [^;]+;", f"max_capacitance : {fmt(caps[cell])};", ln)
        f.write_text("".join(lines))
    return caps
