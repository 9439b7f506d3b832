"""Generator benchmarks of issue 7 (tests/cases/bench/*.spice, the project's own netlists):
each placed and routed by the flat generator (generator/build.generate) from its netlist,
then Magic drc(full) and the kit's KLayout deck between taps and in an abutment array, and
netgen LVS of the extraction against the netlist. The generation time (one process, one
solver worker) is printed; the figures are in the README."""
import shutil
import time
from pathlib import Path

import pytest

from slewlab.generator import build as gen
from slewlab.verify import cell as check, lvs as lvs_mod, magic

from conftest import built_gds

BENCH = Path(__file__).parent / "cases" / "bench"


@pytest.mark.parametrize("name", ["dicelat16", "fa28"])
def test_bench_generated_clean(name, tmp_path):
    build = tmp_path / "build"
    tap = build / "cells" / "slewlab_tap"
    tap.mkdir(parents=True)
    shutil.copy(built_gds("slewlab_tap"), tap / "slewlab_tap.gds")
    src = BENCH / f"{name}.spice"
    t0 = time.perf_counter()
    res = gen.generate(name, build / "cells" / name, src)
    print(f"{name}: {res.sites} sites, {time.perf_counter() - t0:.1f} s, routing {res.layers} "
          f"gap {res.route_gap:.1%}, pins {res.pins}")
    assert res.gds.exists() and res.sites > 0
    for c in check.drc(name, build):
        assert c.magic == {}, f"Magic drc(full) on {c.layout}: {c.magic}"
        assert c.klayout == {}, f"KLayout deck on {c.layout}: {c.klayout}"
    net = magic.extract(res.gds, name, tmp_path / "lvs", "lvs")
    r = lvs_mod.lvs(net, name, src, name, tmp_path / "lvs")
    assert r.passed, r.reasons
