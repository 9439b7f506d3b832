"""The Verilog models of the sequential cells: simulated by Icarus against the seq.toml
behaviour, and read by Yosys (which must infer one latch or one flip-flop)."""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

from ..verify import cell as vcell
from ..verify.model import SimError, _one_line
from .spec import SeqSpec

# (clock, data) steps of the testbench; each step lasts 10 time units
STEPS = [(0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (1, 1), (0, 1), (0, 0), (1, 0),
         (1, 1), (0, 1), (0, 0), (1, 0), (0, 0)]


def expected(spec: SeqSpec, steps=STEPS) -> list[int | None]:
    """Q after each step (None: not yet defined)."""
    q, prev, out = None, None, []
    for clk, d in steps:
        c = clk if spec.active else 1 - clk
        if spec.kind == "latch" and c:
            q = d
        if spec.kind == "ff" and c and prev == 0:
            q = d
        prev = c
        out.append(q)
    return out


def testbench(spec: SeqSpec, steps=STEPS) -> str:
    a = spec.active
    L = [f"module tb; reg c, d; wire q;",
         f"  {spec.name} dut (.{spec.output}(q), .{spec.clock}(c), .{spec.data}(d));",
         "  initial begin"]
    for k, (clk, d) in enumerate(steps):
        c = clk if a else 1 - clk
        L.append(f"    d = {d}; #1 c = {c}; #9 $display(\"step {k} %b\", q);")
    L += ["    $finish;", "  end", "endmodule"]
    return "\n".join(L) + "\n"


def icarus(spec: SeqSpec, steps=STEPS, verilog: Path | None = None) -> list[str]:
    """Q per step from Icarus ('0', '1' or 'x'); `verilog`: another model file of the cell."""
    with tempfile.TemporaryDirectory(prefix="seqmodel_") as d:
        tb = Path(d) / "tb.v"
        tb.write_text(testbench(spec, steps))
        exe = Path(d) / "tb.vvp"
        try:
            r = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(tb), str(verilog or vcell.verilog(spec.name))],
                               capture_output=True, text=True, timeout=60)
            if r.returncode:
                raise SimError(_one_line(f"iverilog: {spec.name}: {r.stderr}"))
            r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=60)
        except FileNotFoundError as e:
            raise SimError(f"{e.filename} not found on PATH") from None
    got = dict(re.findall(r"^step (\d+) (\S+)$", r.stdout, re.M))
    if len(got) != len(steps):
        raise SimError(_one_line(f"vvp: {spec.name}: {len(got)} of {len(steps)} steps printed: {r.stdout[-200:]}"))
    return [got[str(k)] for k in range(len(steps))]


def mismatches(spec: SeqSpec, steps=STEPS, verilog: Path | None = None) -> list[str]:
    want, got = expected(spec, steps), icarus(spec, steps, verilog)
    return [f"step {k}: Q {g}, expected {w}" for k, (w, g) in enumerate(zip(want, got))
            if w is not None and g != str(w)]


def yosys_cells(name: str, verilog: Path | None = None) -> dict[str, int]:
    """Cell types Yosys makes of the model after `proc` ({'$dlatch': 1} for a latch)."""
    script = f"read_verilog {verilog or vcell.verilog(name)}; hierarchy -top {name}; proc; opt_clean; stat"
    try:
        r = subprocess.run(["yosys", "-q", "-p", script.replace("stat", "tee -o /dev/stdout stat")],
                           capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise SimError("yosys not found on PATH") from None
    if r.returncode:
        raise SimError(_one_line(f"yosys: {name}: {r.stderr or r.stdout}"))
    return {t: int(n) for n, t in re.findall(r"^\s+(\d+)\s+(\$\w+)\s*$", r.stdout, re.M)} or \
        {t: int(n) for t, n in re.findall(r"^\s+(\$\w+)\s+(\d+)\s*$", r.stdout, re.M)}
