"""OpenROAD runs with jemalloc preloaded (issue 18: half the CPU of its pin access and
detailed route, the same results). Shown on the process itself (its memory map), on every
OpenROAD use of the project with the library path damaged (a one-line ToolError before
OpenROAD starts, never a silent run on glibc's malloc), and on the Makefile's setup step,
which installs the library when it is absent."""
import os
import subprocess

import pytest

from slewlab import paths
from slewlab.block import orfs
from slewlab.verify import pin_access, route_run, tools
from slewlab.verify import routability as ra
from slewlab.verify.tools import ToolError
from slewlab.views import lef

# prints 1 when a libjemalloc is mapped into the OpenROAD process, else 0
MAPS_TCL = ('set f [open /proc/self/maps]; set m [read $f]; close $f\n'
            'puts "SLEWLAB_JEMALLOC [string match *libjemalloc* $m]"\n')


def _mapped(out: str) -> str:
    return next(ln.split()[1] for ln in out.splitlines() if ln.startswith("SLEWLAB_JEMALLOC "))


def test_openroad_process_has_jemalloc_mapped(tmp_path):
    """tools.run starts openroad with jemalloc loaded; the same script started without
    the preload reads 0, so the check sees a process on glibc's malloc."""
    (tmp_path / "maps.tcl").write_text(MAPS_TCL)
    out = tools.run(["openroad", "-no_init", "-no_splash", "-exit", "maps.tcl"], cwd=tmp_path)
    assert _mapped(out) == "1"
    env = {k: v for k, v in os.environ.items() if k != "LD_PRELOAD"}
    plain = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "maps.tcl"],
                           cwd=tmp_path, env=env, capture_output=True, text=True)
    assert _mapped(plain.stdout) == "0"


def test_environment_preloads_openroad_only():
    """openroad (and ORFS's make, whose recipes start it) get LD_PRELOAD, once, before any
    preload already set; the other tools keep the caller's environment."""
    env = tools.tool_env("openroad", {"LD_PRELOAD": "/x/other.so", "A": "1"})
    assert env["LD_PRELOAD"].split() == [str(tools.JEMALLOC), "/x/other.so"]
    assert env["A"] == "1"
    assert tools.tool_env("openroad", env)["LD_PRELOAD"] == env["LD_PRELOAD"]
    for tool in ("magic", "netgen", "ngspice", "klayout", "sta", "yosys"):
        assert "LD_PRELOAD" not in tools.tool_env(tool, {"A": "1"})


@pytest.fixture
def no_jemalloc(tmp_path, monkeypatch):
    """The library path damaged: a file that does not exist."""
    wrong = tmp_path / "lib" / "libjemalloc.so.2"
    monkeypatch.setattr(tools, "JEMALLOC", wrong)
    return wrong


def test_missing_jemalloc_is_a_one_line_tool_error(no_jemalloc, tmp_path):
    with pytest.raises(ToolError) as err:
        tools.tool_env("openroad")
    assert str(err.value) == f"{no_jemalloc} not found: install libjemalloc2 (make setup does)"
    assert "LD_PRELOAD" not in tools.tool_env("magic", {})
    with pytest.raises(ToolError, match="libjemalloc2"):
        tools.run(["openroad", "-no_init", "-no_splash", "-exit", "x.tcl"], cwd=tmp_path)


def test_every_openroad_use_needs_jemalloc(no_jemalloc, tmp_path):
    """The probe, the bench route, the LEF check, ORFS's flow and its export refuse to
    run without the library (each reaches tools.tool_env before OpenROAD starts)."""
    lib, lefs = ra.library("ours")
    with pytest.raises(ToolError, match="libjemalloc2"):
        pin_access.probe(lefs, lib.probed[:1], lib.site, lib.site_w, lib.row_h, "N",
                         tmp_path / "probe")
    with pytest.raises(ToolError, match="libjemalloc2"):
        route_run.route(lefs, "", 1, tmp_path / "route")
    problems = lef.openroad_problems(paths.ROOT / "views" / "slewlab.lef", tmp_path / "lef")
    assert len(problems) == 1 and "libjemalloc2" in problems[0]
    with pytest.raises(ToolError, match="libjemalloc2"):
        orfs.environment(tmp_path / "block", 1)
    run = orfs.Run("slewlab", tmp_path / "orfs")
    with pytest.raises(ToolError, match="libjemalloc2"):
        orfs.export(run, tmp_path / "block")


def _make(*args: str) -> str:
    return subprocess.run(["make", "--no-print-directory", *args], cwd=paths.ROOT,
                          capture_output=True, text=True, check=True).stdout


def test_makefile_installs_jemalloc_when_absent(tmp_path):
    """`make setup` installs libjemalloc2 only when the library file is absent, and its path
    is the one the code preloads."""
    out = _make("--eval", "print-jemalloc: ; @echo $(JEMALLOC)", "print-jemalloc")
    assert out.strip() == str(tools.JEMALLOC)
    assert "apt-get" not in _make("-n", "setup")     # present here: nothing to install
    missing = tmp_path / "libjemalloc.so.2"
    out = _make("-n", "setup", f"JEMALLOC={missing}")
    assert "apt-get install -y -q libjemalloc2" in out and f"test -f {missing}" in out
