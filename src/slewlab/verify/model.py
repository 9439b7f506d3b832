"""Truth tables of combinational Verilog cell models, computed with Icarus Verilog.

The model is simulated as it is (no parsing of its logic): a generated testbench drives
every input vector and prints every output with ``%b``, so an ``x`` or ``z`` output is
seen and reported as an error.
"""

from __future__ import annotations

import itertools
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

__all__ = ["SimError", "truth_table", "module_ports"]

# Pins that a functional model may carry; tied, never driven as logic inputs.
POWER_HIGH = ("VPWR", "VPB")
POWER_LOW = ("VGND", "VNB")

_IDENT = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")


class SimError(Exception):
    """A simulation (iverilog/vvp or ngspice) failed or gave an unusable result."""


def _one_line(text: str, limit: int = 300) -> str:
    text = " ".join(text.split())
    return text if len(text) <= limit else text[: limit - 3] + "..."


def _strip_comments(src: str) -> str:
    src = re.sub(r"/\*.*?\*/", " ", src, flags=re.S)
    return re.sub(r"//[^\n]*", " ", src)


def module_ports(verilog: Path, module: str) -> list[str]:
    """Port names of ``module`` in ``verilog`` (ANSI or non-ANSI header), in order."""
    try:
        src = _strip_comments(Path(verilog).read_text())
    except OSError as exc:
        raise SimError(f"cannot read Verilog model {verilog}: {exc}") from None
    m = re.search(
        r"\bmodule\s+" + re.escape(module) + r"\s*(#\s*\((?:[^()]|\([^()]*\))*\)\s*)?\(([^)]*)\)\s*;",
        src,
    )
    if not m:
        if re.search(r"\bmodule\s+" + re.escape(module) + r"\s*;", src):
            return []
        if re.search(r"\bmodule\s+" + re.escape(module) + r"\b", src):
            raise SimError(f"cannot parse the header of module {module} in {verilog}")
        raise SimError(f"module {module} not found in {verilog}")
    ports = []
    for item in m.group(2).split(","):
        words = re.sub(r"\[[^\]]*\]", " ", item).split()
        if not words:
            continue
        name = words[-1]
        if not _IDENT.match(name):
            raise SimError(f"cannot parse port '{item.strip()}' of module {module} in {verilog}")
        ports.append(name)
    return ports


def truth_table(
    verilog: Path,
    module: str,
    inputs: list[str],
    outputs: list[str],
    *,
    timeout: float = 60.0,
) -> dict[tuple[int, ...], tuple[int, ...]]:
    """Combinational truth table of ``module``: {input bits: output bits}.

    Keys follow the order of ``inputs`` (first name = first bit of the tuple), values the
    order of ``outputs``. All 2**len(inputs) vectors are simulated. Power pins of the model
    (VPWR/VPB, VGND/VNB), if present, are tied to 1/0. Any compile or run error, an unknown
    port, or an output that is x or z raises SimError with a one-line message.
    """
    verilog = Path(verilog).resolve()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimError(f"{tool} not found on PATH")
    if not outputs:
        raise SimError("truth_table needs at least one output")
    ports = module_ports(verilog, module)
    names = list(inputs) + list(outputs)
    if len(set(names)) != len(names):
        raise SimError(f"duplicate pin names in inputs/outputs: {names}")
    for n in names:
        if not _IDENT.match(n):
            raise SimError(f"bad pin name {n!r}")
        if n not in ports:
            raise SimError(f"pin {n} is not a port of module {module} (ports: {' '.join(ports)})")
    extra = [p for p in ports if p not in names]
    unknown = [p for p in extra if p not in POWER_HIGH + POWER_LOW]
    if unknown:
        raise SimError(f"ports of {module} neither input, output nor power: {' '.join(unknown)}")

    n = len(inputs)
    lines = ["`timescale 1ns/1ps", "module slewlab_tt_tb;"]
    for p in inputs:
        lines.append(f"  reg {p};")
    for p in outputs:
        lines.append(f"  wire {p};")
    for p in extra:
        lines.append(f"  {'supply1' if p in POWER_HIGH else 'supply0'} {p};")
    conns = ", ".join(f".{p}({p})" for p in ports)
    lines.append(f"  {module} dut ({conns});")
    lines.append("  integer i;")
    lines.append("  initial begin")
    lines.append(f"    for (i = 0; i < {2 ** n}; i = i + 1) begin")
    for k, p in enumerate(inputs):
        lines.append(f"      {p} = (i >> {n - 1 - k}) & 1;")
    lines.append("      #100;")
    fmt = " ".join(["%b"] * len(outputs))
    args = ", ".join(outputs)
    lines.append(f'      $display("SLEWLAB_VEC %0d {fmt}", i, {args});')
    lines.append("    end")
    lines.append('    $display("SLEWLAB_DONE");')
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("endmodule")

    with tempfile.TemporaryDirectory(prefix="slewlab_tt_") as tmp:
        tb = Path(tmp) / "tb.v"
        tb.write_text("\n".join(lines) + "\n")
        exe = Path(tmp) / "tb.vvp"
        cmd = ["iverilog", "-g2012", "-s", "slewlab_tt_tb", "-I", str(verilog.parent),
               "-o", str(exe), str(tb), str(verilog)]
        try:
            r = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimError(f"iverilog timed out on {verilog}") from None
        msgs = (r.stderr + r.stdout).strip()
        if r.returncode != 0 or not exe.exists():
            first = next((ln for ln in msgs.splitlines() if "error" in ln.lower()), msgs)
            raise SimError(_one_line(f"iverilog failed on {verilog.name}: {first}"))
        # iverilog reports port/connection problems as warnings; they make the table void.
        for ln in msgs.splitlines():
            low = ln.lower()
            if "warning" in low and ("port" in low or "implicit" in low or "unknown" in low):
                raise SimError(_one_line(f"iverilog warning on {verilog.name}: {ln}"))
        try:
            r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True,
                               timeout=timeout, cwd=tmp)
        except subprocess.TimeoutExpired:
            raise SimError(f"vvp timed out on {verilog}") from None
    if r.returncode != 0 or "SLEWLAB_DONE" not in r.stdout:
        msg = (r.stderr + r.stdout).strip().splitlines()
        raise SimError(_one_line(f"vvp failed on {verilog.name}: {msg[-1] if msg else r.returncode}"))

    table: dict[tuple[int, ...], tuple[int, ...]] = {}
    for ln in r.stdout.splitlines():
        if not ln.startswith("SLEWLAB_VEC "):
            continue
        f = ln.split()
        i = int(f[1])
        vals = f[2:]
        key = tuple((i >> (n - 1 - k)) & 1 for k in range(n))
        if len(vals) != len(outputs):
            raise SimError(_one_line(f"unexpected vvp output line: {ln}"))
        bad = [f"{o}={v}" for o, v in zip(outputs, vals) if v not in ("0", "1")]
        if bad:
            vec = "".join(map(str, key))
            raise SimError(f"{module}: output {' '.join(bad)} for inputs {''.join(inputs)}={vec}")
        table[key] = tuple(int(v) for v in vals)
    expected = set(itertools.product((0, 1), repeat=n))
    if set(table) != expected:
        raise SimError(f"{module}: vvp printed {len(table)} of {len(expected)} vectors")
    return table
