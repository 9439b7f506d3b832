"""The library build's checks of a sequential cell (cli verify_one): LVS like every cell,
then clock-edge capture (seq/capture.py) on the R+C extraction at every corner."""
from __future__ import annotations

from .. import paths
from ..verify import cell as vcell
from . import capture, extracted, spec as S


def capture_failures(name: str, build=paths.BUILD, corners=vcell.CORNERS) -> dict[str, list[str]]:
    """Wrong capture steps per corner (every corner unless told: a planted fault's test
    needs one corner to see it fail)."""
    spec = S.load(name)
    dut = extracted.extracted_dut(name, build)
    return {c: capture.check(dut, spec, c, build / "seq_capture" / name / c) for c in corners}


def verdicts(name: str) -> dict[str, str]:
    row = {"lvs": "match" if vcell.lvs(name).passed else "FAIL"}
    bad = capture_failures(name)
    n = sum(len(v) for v in bad.values())
    row["sim"] = "ok capture " + "/".join(bad) if n == 0 else f"FAIL capture ({n} steps)"
    return row
