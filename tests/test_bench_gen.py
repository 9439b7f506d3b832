"""Generator benchmarks of issue 7 (tests/cases/bench/*.spice, the project's own netlists).
dicelat16 (16 transistors): the flat path finds no routing for it (measured: placement
105 s, then no routing on 11, 12 or 13 sites within the budget); build.generate clusters it
(generator/cluster.py, tests/test_bench_cluster.py). Here it is assembled by hand from
generated cells (tests/cases/bench/dicelat16.assembly.toml: four slewlab_dicenode_1 and two
slewlab_inv_1) by generator/assemble.py; then Magic drc(full) and the kit's KLayout deck
between taps and in an abutment array, and netgen LVS of the extraction against the
benchmark netlist. The time (one process, one solver worker) is printed."""
import shutil
import time
from pathlib import Path

import gdstk

from slewlab import paths
from slewlab.generator import assemble, build as gen
from slewlab.verify import cell as check, lvs as lvs_mod, magic

from conftest import built_gds

BENCH = Path(__file__).parent / "cases" / "bench"


def test_dicelat16_assembled_clean(tmp_path, monkeypatch):
    name, src = "dicelat16", BENCH / "dicelat16.spice"
    part = paths.BUILD / "cells" / "slewlab_dicenode_1" / "slewlab_dicenode_1.gds"
    if not part.exists():        # a part of the benchmark only: no library cell uses it
        gen.generate("slewlab_dicenode_1")
    built_gds("slewlab_inv_1")
    monkeypatch.setattr(assemble, "description", lambda n: BENCH / f"{n}.assembly.toml")
    t0 = time.perf_counter()
    a = assemble.assemble(name, paths.BUILD, src)
    print(f"{name}: {a.sites} sites, assembled in {time.perf_counter() - t0:.1f} s, "
          f"wires {len(a.wires)}, gap {a.gap}, access {a.access}")
    assert a.gap == 0.0 and min(a.access.values()) >= 2, a.access
    build = tmp_path / "build"
    for n in (name, "slewlab_tap"):
        (build / "cells" / n).mkdir(parents=True)
    shutil.copy(built_gds("slewlab_tap"), build / "cells" / "slewlab_tap" / "slewlab_tap.gds")
    gds = build / "cells" / name / f"{name}.gds"
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(a.cell)
    lib.write_gds(str(gds))
    for c in check.drc(name, build):
        assert c.magic == {}, f"Magic drc(full) on {c.layout}: {c.magic}"
        assert c.klayout == {}, f"KLayout deck on {c.layout}: {c.klayout}"
    net = magic.extract(gds, name, tmp_path / "lvs", "lvs")
    r = lvs_mod.lvs(net, name, src, name, tmp_path / "lvs")
    assert r.passed, r.reasons
