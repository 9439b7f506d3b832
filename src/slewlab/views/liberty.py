"""Liberty views of the row library, one file per corner, from ngspice characterization.

``generate()`` characterizes every logic cell (views/characterize.py) and writes
``views/slewlab__<corner>.lib``. Tap and fill cells are area-only cells (pg_pins, no
signal pin), as the kit writes its decap cells. Tie cells carry their output pin, its
constant function and their leakage. Numbers are rounded to 4 significant digits (the
files are reproducible on the same machine and tools; ngspice is deterministic).

Also here: a small Liberty reader (``parse``) and table lookup with bilinear
interpolation / extrapolation as STA tools do (``lookup``), used by the tests and the
OpenSTA cross-check.
"""

from __future__ import annotations

import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import paths, tech
from ..verify import cell as vcell
from . import characterize as ch, limits

VIEWS = paths.ROOT / "views"
LIB = "slewlab"
PG_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
           ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB"))
LEAK_FLOOR_NW = 1e-6   # |leakage| below 1 fW is simulator noise (gmin): written as 0


def lib_path(corner: str, outdir: Path = VIEWS) -> Path:
    return Path(outdir) / f"{LIB}__{corner}.lib"


def boundary_area(lib: gdstk.Library, name: str, layer: tuple[int, int]) -> float:
    """Area (um^2) of the one boundary rectangle of cell `name` on `layer`."""
    c = next(c for c in lib.cells if c.name == name)
    boxes = [p.bounding_box() for p in c.polygons if (p.layer, p.datatype) == layer]
    if len(boxes) != 1:
        raise ValueError(f"{name}: expected one boundary on {layer[0]}/{layer[1]}, found {len(boxes)}")
    (x0, y0), (x1, y1) = boxes[0]
    return round((x1 - x0) * (y1 - y0), 6)


def cell_area(name: str, build: Path = paths.BUILD) -> float:
    """Area of our cell's placement boundary (prBoundary 235/4), um^2."""
    return boundary_area(gdstk.read_gds(str(vcell.gds(name, build))), name, tech.PR_BOUNDARY)


def fmt(x: float) -> str:
    s = f"{x:.4g}"
    return "0" if s in ("-0", "0") else s


def function_of(inputs: list[str], table: dict) -> str:
    """Liberty function from a one-output truth table: sum of minterms of the smaller set."""
    if not inputs:
        return str(next(iter(table.values()))[0])
    ones = [v for v in sorted(table) if table[v][0] == 1]
    zeros = [v for v in sorted(table) if table[v][0] == 0]
    def term(v):
        lits = [p if b else f"!{p}" for p, b in zip(inputs, v)]
        return lits[0] if len(lits) == 1 else "(" + "&".join(lits) + ")"
    def sop(vs):
        t = [term(v) for v in vs]
        return t[0] if len(t) == 1 else "(" + "|".join(t) + ")"
    if len(zeros) < len(ones):
        return f"(!{sop(zeros)})"
    return f"({sop(ones)})"


def when_of(inputs: list[str], vec: tuple[int, ...]) -> str:
    return "&".join(p if b else f"!{p}" for p, b in zip(inputs, vec))


def _table(kind: str, template: str, slews, loads, values, ind: str) -> list[str]:
    L = [f"{ind}{kind} (\"{template}\") {{",
         f"{ind}    index_1(\"{', '.join(fmt(s) for s in slews)}\");",
         f"{ind}    index_2(\"{', '.join(fmt(c) for c in loads)}\");"]
    rows = [f"\"{', '.join(fmt(v) for v in row)}\"" for row in values]
    L.append(f"{ind}    values(" + (", \\\n" + ind + "           ").join(rows) + ");")
    L.append(f"{ind}}}")
    return L


def _pg_pins(ind: str, power: tuple[str, ...] = tuple(p for p, _, _ in PG_PINS)) -> list[str]:
    """The cell's power pins (power: its power ports; a self-tapped cell has no VPB/VNB,
    and its rails then name no bias pin)."""
    L = []
    for name, kind, bias in PG_PINS:
        if name not in power:
            continue
        L.append(f"{ind}pg_pin (\"{name}\") {{")
        L.append(f"{ind}    pg_type : \"{kind}\";")
        if bias in power:
            L.append(f"{ind}    related_bias_pin : \"{bias}\";")
        elif not bias:
            L.append(f"{ind}    physical_connection : \"device_layer\";")
        L.append(f"{ind}    voltage_name : \"{name}\";")
        L.append(f"{ind}}}")
    return L


def footprint(name: str) -> str:
    return re.sub(r"_\d+$", "", name)


def cell_text(name: str, area: float, c: ch.CellChar | None,
              max_cap: float | None = None) -> list[str]:
    ind = "        "
    L = [f"    cell (\"{name}\") {{", f"{ind}area : {fmt(area)};",
         f"{ind}cell_footprint : \"{footprint(name)}\";"]
    if c is None:  # tap, fill
        L.append(f"{ind}cell_leakage_power : 0;")
        L += _pg_pins(ind)
        L.append("    }")
        return L
    leak = {s: (0.0 if abs(v) < LEAK_FLOOR_NW else v) for s, v in c.leakage_nw.items()}
    L.append(f"{ind}cell_leakage_power : {fmt(sum(leak.values()) / len(leak))};")
    if c.inputs:
        for s in sorted(leak, reverse=True):
            L += [f"{ind}leakage_power () {{", f"{ind}    value : {fmt(leak[s])};",
                  f"{ind}    when : \"{when_of(c.inputs, s)}\";", f"{ind}}}"]
    L += _pg_pins(ind)
    arcs = {a.pin: a for a in c.arcs}
    for p in c.inputs:
        a = arcs[p]
        L += [f"{ind}pin (\"{p}\") {{",
              f"{ind}    direction : \"input\";",
              f"{ind}    capacitance : {fmt((a.rise_cap + a.fall_cap) / 2)};",
              f"{ind}    rise_capacitance : {fmt(a.rise_cap)};",
              f"{ind}    fall_capacitance : {fmt(a.fall_cap)};",
              f"{ind}    max_transition : {fmt(a.slews[-1])};",
              f"{ind}    related_ground_pin : \"VGND\";",
              f"{ind}    related_power_pin : \"VPWR\";",
              f"{ind}}}"]
    for o in c.outputs:
        L += [f"{ind}pin (\"{o}\") {{",
              f"{ind}    direction : \"output\";",
              f"{ind}    function : \"{function_of(c.inputs, c.table)}\";",
              f"{ind}    power_down_function : \"(!VPWR + VGND)\";",
              f"{ind}    related_ground_pin : \"VGND\";",
              f"{ind}    related_power_pin : \"VPWR\";"]
        if c.arcs:
            if max_cap is None:
                raise ValueError(f"{name}: output {o} has timing arcs but no max_capacitance")
            L.append(f"{ind}    max_capacitance : {fmt(max_cap)};")
        i2 = ind + "    "
        i3 = i2 + "    "
        for a in c.arcs:
            L += [f"{i2}timing () {{", f"{i3}related_pin : \"{a.pin}\";",
                  f"{i3}timing_sense : \"{'positive_unate' if a.positive else 'negative_unate'}\";",
                  f"{i3}timing_type : \"combinational\";"]
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                L += _table(kind, "del_1_7_7", a.slews, a.loads, getattr(a, kind), i3)
            L.append(f"{i2}}}")
        for a in c.arcs:
            L += [f"{i2}internal_power () {{", f"{i3}related_pin : \"{a.pin}\";"]
            for kind in ("rise_power", "fall_power"):
                L += _table(kind, "power_outputs_1", a.slews, a.loads, getattr(a, kind), i3)
            L.append(f"{i2}}}")
        L.append(f"{ind}}}")
    L.append("    }")
    return L


def library_text(corner: str, chars: dict[str, ch.CellChar], areas: dict[str, float],
                 max_cap: dict[str, float] | None = None,
                 extra: dict[str, list[str]] | None = None) -> str:
    """The library file; ``extra`` holds finished cell groups (the sequential cells)."""
    max_cap, extra = max_cap or {}, extra or {}
    section, temp, vdd = ch.SIM_CORNERS[ch.CORNERS[corner]]
    n = ", ".join(str(k) for k in range(1, ch.N_GRID + 1))
    L = [f"library (\"{LIB}__{corner}\") {{",
         "    /* slewlab row cells: NLDM from ngspice on the Magic R+C extraction, sky130 models "
         f"section {section}. Regenerate with `slewlab liberty`. */",
         "    technology (\"cmos\");",
         "    delay_model : \"table_lookup\";",
         "    time_unit : \"1ns\";",
         "    voltage_unit : \"1V\";",
         "    current_unit : \"1mA\";",
         "    leakage_power_unit : \"1nW\";",
         "    pulling_resistance_unit : \"1kohm\";",
         "    capacitive_load_unit (1, \"pf\");",
         "    default_cell_leakage_power : 0;",
         "    default_fanout_load : 1;",
         "    default_inout_pin_cap : 0;",
         "    default_input_pin_cap : 0;",
         "    default_output_pin_cap : 0;",
         f"    default_max_transition : {fmt(ch.SLEW_MAX_NS)};",
         "    input_threshold_pct_rise : 50;",
         "    input_threshold_pct_fall : 50;",
         "    output_threshold_pct_rise : 50;",
         "    output_threshold_pct_fall : 50;",
         "    slew_lower_threshold_pct_rise : 20;",
         "    slew_lower_threshold_pct_fall : 20;",
         "    slew_upper_threshold_pct_rise : 80;",
         "    slew_upper_threshold_pct_fall : 80;",
         "    slew_derate_from_library : 1;",
         "    nom_process : 1;",
         f"    nom_temperature : {fmt(temp)};",
         f"    nom_voltage : {fmt(vdd)};",
         f"    operating_conditions (\"{corner}\") {{",
         "        process : 1;",
         f"        temperature : {fmt(temp)};",
         f"        voltage : {fmt(vdd)};",
         "        tree_type : \"balanced_tree\";",
         "    }",
         f"    default_operating_conditions : \"{corner}\";",
         f"    voltage_map (\"VPWR\", {fmt(vdd)});",
         "    voltage_map (\"VGND\", 0);",
         f"    voltage_map (\"VPB\", {fmt(vdd)});",
         "    voltage_map (\"VNB\", 0);",
         "    lu_table_template (\"del_1_7_7\") {",
         "        variable_1 : \"input_net_transition\";",
         "        variable_2 : \"total_output_net_capacitance\";",
         f"        index_1 (\"{n}\");",
         f"        index_2 (\"{n}\");",
         "    }",
         "    power_lut_template (\"power_outputs_1\") {",
         "        variable_1 : \"input_transition_time\";",
         "        variable_2 : \"total_output_net_capacitance\";",
         f"        index_1 (\"{n}\");",
         f"        index_2 (\"{n}\");",
         "    }"]
    for name in sorted(areas):
        L.append("")
        L += extra[name] if name in extra else cell_text(name, areas[name], chars.get(name),
                                                         max_cap.get(name))
    L.append("}")
    return "\n".join(L) + "\n"


@dataclass
class Run:
    files: list[Path]
    seconds: float
    processes: int
    chars: dict = field(default_factory=dict)


def generate(jobs: int = os.cpu_count() or 2, outdir: Path = VIEWS, build: Path = paths.BUILD,
             workdir: Path | None = None, log=print) -> Run:
    t0 = time.perf_counter()
    # latches and flip-flops have their own files (views/liberty_seq.py, `slewlab liberty-seq`)
    corners = list(ch.CORNERS)
    names = paths.liberty_cells()
    logic = [n for n in names if paths.kind(n) == "logic"]
    chars = ch.characterize(logic, corners, jobs, workdir, build, log=log)
    max_cap = limits.max_capacitance(chars, ch.SLEW_MAX_NS)
    areas = {n: cell_area(n, build) for n in names}
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    files = []
    for corner in corners:
        p = lib_path(corner, outdir)
        p.write_text(library_text(corner, chars[corner], areas, max_cap))
        files.append(p)
    return Run(files, time.perf_counter() - t0, ch.ngspice_processes(logic, corners), chars)


# --------------------------------------------------------------------------- reader


@dataclass
class Group:
    kind: str
    name: str
    attrs: dict = field(default_factory=dict)      # simple attribute -> value string
    complex: dict = field(default_factory=dict)    # complex attribute -> list of arg strings
    groups: list = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        gs = self.find(kind, name)
        if len(gs) != 1:
            raise ValueError(f"{self.kind} {self.name}: {len(gs)} groups {kind} {name or ''}")
        return gs[0]


_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


def parse(text: str) -> Group:
    """Parse Liberty text into nested Groups (enough for the files written here)."""
    toks = []
    pos = 0
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                break
            raise ValueError(f"Liberty: cannot tokenize at {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) or m.group(3):
            continue
        toks.append(m.group(2) or m.group(4) or m.group(5))
    i = 0

    def unq(t):
        return t[1:-1] if t.startswith('"') else t

    def group_body(g: Group):
        nonlocal i
        while toks[i] != "}":
            word = toks[i]
            if toks[i + 1] == ":":
                g.attrs[word] = unq(toks[i + 2])
                i += 3
                if toks[i] == ";":
                    i += 1
                continue
            if toks[i + 1] != "(":
                raise ValueError(f"Liberty: unexpected {word} {toks[i + 1]}")
            j = i + 2
            args = []
            while toks[j] != ")":
                if toks[j] != ",":
                    args.append(unq(toks[j]))
                j += 1
            j += 1
            if toks[j] == "{":
                sub = Group(word, args[0] if args else "")
                i = j + 1
                group_body(sub)
                g.groups.append(sub)
            else:
                g.complex.setdefault(word, []).append(args)
                i = j + 1 if toks[j] == ";" else j
        i += 1

    if toks[0] != "library":
        raise ValueError("Liberty: no library group")
    top = Group("library", unq(toks[2]))
    i = 5
    group_body(top)
    return top


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]


def table(g: Group) -> Table:
    def nums(s):
        return [float(x) for x in s.split(",")]
    i1 = nums(g.complex["index_1"][0][0])
    i2 = nums(g.complex["index_2"][0][0])
    vals = [nums(r) for r in g.complex["values"][0]]
    return Table(i1, i2, vals)


def lookup(t: Table, x: float, y: float) -> float:
    """Bilinear interpolation (extrapolation beyond the grid from the edge cells)."""
    def seg(ax, v):
        k = 0
        while k < len(ax) - 2 and v > ax[k + 1]:
            k += 1
        return k
    i, j = seg(t.index_1, x), seg(t.index_2, y)
    x0, x1, y0, y1 = t.index_1[i], t.index_1[i + 1], t.index_2[j], t.index_2[j + 1]
    u, w = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    v = t.values
    return ((1 - u) * (1 - w) * v[i][j] + u * (1 - w) * v[i + 1][j]
            + (1 - u) * w * v[i][j + 1] + u * w * v[i + 1][j + 1])


def arc_table(lib: Group, cell: str, out_pin: str, related: str, kind: str) -> Table:
    pin = lib.one("cell", cell).one("pin", out_pin)
    for t in pin.find("timing"):
        if t.attrs.get("related_pin") == related:
            return table(t.one(kind))
    raise ValueError(f"{cell}: no timing arc {related} -> {out_pin}")
