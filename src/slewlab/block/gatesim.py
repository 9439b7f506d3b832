"""Gate-level simulation (Icarus): the routed netlist with the cells' Verilog models
against the RTL, on the same vectors, every output compared with !== and an X on either
side counted as a mismatch (two X's would otherwise compare equal).

A block with a `clk` port is clocked: each vector drives the other inputs with clk low,
raises clk half a period later and compares the outputs half a period after the edge. A
strobe input (STROBES: err_en, the error latch's enable, a clock high in the last third of
the period in constraint.sdc) is driven likewise and dropped just before the edge.
Registers and latches start at X in both netlists; they are initialised through the data
path: WARMUP clock cycles with every input at 1 (equal copies, latch enables open) load
every flip-flop and latch before the first compared vector. Nothing
is forced or reset from the bench, so a register the data path cannot load stays X and
fails."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import paths
from ..verify.tools import ToolError, clean_dir, run
from .netlist import top_ports
from .platform import rtl_defines    # the macros synthesis reads the RTL with

RTL = paths.ROOT / "block" / "rtl" / "slewlab_block.v"
SETTLE_NS = 5          # per vector (per half clock period when clocked); far above any
                       # path of the block (clock period 3 ns)
VECTORS = 4000
WARMUP = 3             # clock cycles before the first compared vector (clocked blocks): the
                       # deepest state is 3 stages from the inputs (copies, err, the latch)
CLOCK = "clk"
# strobes (constraint.sdc: clocks high in the last third of the period, falling with clk's
# rising edge): driven with the other inputs while clk is low (a latch then opens while
# its D is already stable) and dropped STROBE_LEAD_NS before the rising edge
STROBES = ("err_en",)
STROBE_LEAD_NS = 0.5
SEED = 1


@dataclass
class SimResult:
    vectors: int
    mismatches: int
    first: str         # first mismatch line, or ""

    @property
    def passed(self) -> bool:
        return self.vectors > 0 and self.mismatches == 0


def ports(netlist: Path, top: str) -> list[tuple[str, str, int]]:
    """(direction, name, width) of `top`'s signal ports (power pins excluded)."""
    return [(p.direction, p.name, p.width) for p in top_ports(netlist, top)
            if p.direction != "inout"]


def rtl_copy(src: Path, dst: Path) -> dict[str, str]:
    """The RTL with each module it defines renamed <name>_rtl (cells stay shared)."""
    text = src.read_text()
    names = re.findall(r"^\s*module\s+(\w+)", text, re.M)
    for n in names:
        text = re.sub(rf"\b{n}\b", f"{n}_rtl", text)
    dst.write_text(text)
    return {n: f"{n}_rtl" for n in names}


def bench(top: str, plist: list[tuple[str, str, int]], vectors: int = VECTORS,
          seed: int = SEED, warmup: int = WARMUP) -> str:
    clocked = any(d == "input" and n == CLOCK for d, n, _ in plist)
    ins = [(n, w) for d, n, w in plist if d == "input" and not (clocked and n == CLOCK)]
    outs = [(n, w) for d, n, w in plist if d == "output"]
    decl = [f"  reg [{w - 1}:0] {n};" for n, w in ins]
    decl += [f"  wire [{w - 1}:0] {n}_g, {n}_r;" for n, w in outs]
    if clocked:
        decl.append(f"  reg {CLOCK} = 1'b0;")
    conn_in = [f".{n}({n})" for n, _ in ins] + ([f".{CLOCK}({CLOCK})"] if clocked else [])
    gate = ", ".join(conn_in + [f".{n}({n}_g)" for n, _ in outs])
    ref = ", ".join(conn_in + [f".{n}({n}_r)" for n, _ in outs])
    drive = [f"      {n} = $random(seed);" for n, _ in ins]
    got = "{" + ", ".join(f"{n}_g" for n, _ in outs) + "}"
    want = "{" + ", ".join(f"{n}_r" for n, _ in outs) + "}"
    names = {n for n, _ in ins}
    # triple-redundant inputs: every other vector has equal copies and one flipped
    # bit, the case the voter is there for (random copies nearly always differ)
    tmr = ""
    if {"a", "b", "c"} <= names:
        tmr = ("      if (i % 2) begin b = a; c = a; case ($unsigned($random(seed)) % 3)\n"
               "        0: a = a ^ (1 << ($unsigned($random(seed)) % $bits(a)));\n"
               "        1: b = b ^ (1 << ($unsigned($random(seed)) % $bits(b)));\n"
               "        default: c = c ^ (1 << ($unsigned($random(seed)) % $bits(c)));\n"
               "      endcase end\n")
    if clocked:
        # inputs change with clk low; the rising edge half a period later; compare half a
        # period after the edge (clk high), then clk falls with the next vector's inputs
        strobes = [n for n, _ in ins if n in STROBES]
        close = ([f"      #{SETTLE_NS - STROBE_LEAD_NS};",
                  *(f"      {n} = 1'b0;" for n in strobes), f"      #{STROBE_LEAD_NS};"]
                 if strobes else [f"      #{SETTLE_NS};"])
        step = [f"      {CLOCK} = 1'b0;", *drive, tmr.rstrip("\n"), *close,
                f"      {CLOCK} = 1'b1;", f"      #{SETTLE_NS};"]
        init = ["    // initialise through the data path: every input at 1 (equal copies, latch",
                "    // enables open) clocked in, nothing compared",
                f"    for (i = 0; i < {warmup}; i = i + 1) begin",
                f"      {CLOCK} = 1'b0;",
                *(f"      {n} = {{{w}{{1'b1}}}};" for n, w in ins),
                *close, f"      {CLOCK} = 1'b1; #{SETTLE_NS};",
                "    end"]
    else:
        step = [*drive, tmr + f"      #{SETTLE_NS};"]
        init = []
    return "\n".join([
        "`timescale 1ns/1ps",
        "module tb;",
        *decl,
        f"  integer i, errors = 0, seed = {seed};",
        f"  {top} u_gate ({gate});",
        f"  {top}_rtl u_rtl ({ref});",
        "  initial begin",
        *init,
        f"    for (i = 0; i < {vectors}; i = i + 1) begin",
        *step,
        f"      if ({got} !== {want} || ^{got} === 1'bx || ^{want} === 1'bx) begin",
        "        errors = errors + 1;",
        f'        if (errors == 1) $display("SLEWLAB_FIRST vector %0d gate %b rtl %b", i, {got}, {want});',
        "      end",
        "    end",
        f'    $display("SLEWLAB_RESULT %0d %0d", i, errors);',
        "    $finish;",
        "  end",
        "endmodule",
    ]) + "\n"


def cell_models() -> list[Path]:
    return [paths.CELLS / n / f"{n}.v" for n in paths.cell_names()]


def simulate(netlist: Path, work: Path, top: str = "slewlab_block", rtl: Path = RTL,
             vectors: int = VECTORS, warmup: int = WARMUP) -> SimResult:
    wd = clean_dir(work / "gatesim")
    rtl_copy(rtl, wd / "rtl.v")
    (wd / "tb.v").write_text(bench(top, ports(netlist, top), vectors, warmup=warmup))
    run(["iverilog", "-g2012", *(f"-D{d}" for d in rtl_defines()), "-o", "tb.vvp", "-s", "tb",
         "tb.v", "rtl.v", str(netlist),
         *map(str, cell_models())], cwd=wd, timeout=300)
    out = run(["vvp", "-n", "tb.vvp"], cwd=wd, timeout=600)
    (wd / "sim.log").write_text(out)
    m = re.search(r"^SLEWLAB_RESULT (\d+) (\d+)", out, re.M)
    if not m:
        raise ToolError(f"gate-level simulation printed no result (see {wd / 'sim.log'})")
    first = re.search(r"^SLEWLAB_FIRST .*$", out, re.M)
    return SimResult(int(m.group(1)), int(m.group(2)), first.group(0) if first else "")
