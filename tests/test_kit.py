"""The project names one kit, the one under $PDK_ROOT it is built on (tech.KIT), and that
kit's ORFS platform (tech.FLOW_PLATFORM): a positive check (issue 30). Every tracked file,
and every deck, script and command line the project writes for a tool, names in the forms
slewlab.kit reads only the kit, its platform or the project's own, and each path it gives
under $PDK_ROOT or $FLOW_HOME exists; no module but slewlab.kit reads those variables, no
module but tech.py spells the kit's or the platform's name in code, and every kit path of
the package exists. Each check fails on a damaged input that names the made-up kit `nokit`."""
import ast
import importlib
import os
import re
import subprocess
from pathlib import Path

import pytest

from slewlab import corners, kit, paths, tech
from slewlab.block import orfs, platform, sta
from slewlab.verify import klayout_drc, lvs, magic, models, route_run
from slewlab.verify.model import SimError
from slewlab.verify.tools import ToolError, pdk_path
from slewlab.views import compare, kitlib, template_png

DAMAGE = "nokit"


# ------------------------------------------------------------------ every tracked file

def tracked_texts():
    files = subprocess.run(["git", "ls-files", "-z"], cwd=paths.ROOT, capture_output=True,
                           check=True).stdout.decode().split("\0")
    for f in filter(None, files):
        data = (paths.ROOT / f).read_bytes()
        if b"\0" not in data[:8192]:          # text only (PNGs have nothing to name)
            yield f, data.decode(errors="replace")


def unwanted(f: str, problems: list[str]) -> list[str]:
    """The problems of tracked file `f` but a test's damaged input (the made-up kit)."""
    return [p for p in problems if not (f.startswith("tests/") and DAMAGE in p)]


def scan(texts) -> tuple[dict[str, list[str]], set[tuple[str, str]]]:
    """({file: its problems}, {(file, kind of reference)}) of (file, text) pairs."""
    found, seen = {}, set()
    for f, text in texts:
        seen |= {(f, r.kind) for r in kit.references(text)}
        if bad := unwanted(f, kit.problems(text)):
            found[f] = bad
    return found, seen


def test_every_tracked_file_names_only_the_kit():
    found, seen = scan(tracked_texts())
    assert found == {}
    # the scan reads what the project's configs name: the kit's tech LEF and RC files, the
    # platforms, the process, the netgen wrapper's and the Magic rcfile's names
    assert {("block/platform/config.mk", "kit path"), ("block/platform/config.mk", "platform path"),
            ("block/platform/setRC.tcl", "platform path"), ("block/designs/sky130hd.mk", "platform"),
            ("block/designs/slewlab.mk", "platform"), ("block/platform/config.mk", "process"),
            ("src/slewlab/verify/lvs.py", "tech file"), ("tests/test_verify_sim.py", "magic tech"),
            ("README.md", "kit path")} <= seen


def test_the_made_up_kit_is_allowed_only_in_a_test():
    mag = f"magic\ntech {DAMAGE}\n<< end >>\n"
    found, seen = scan([("tests/test_x.py", mag), ("docs/x.mag", mag), ("src/slewlab/x.py", mag),
                        ("block/x.mk", f"export PLATFORM = {DAMAGE}\n")])
    assert sorted(found) == ["block/x.mk", "docs/x.mag", "src/slewlab/x.py"]
    assert ("tests/test_x.py", "magic tech") in seen


# (the form, a text with `nokit` where the kit, its platform or our own belongs, what belongs)
P = os.environ.get("PDK_ROOT", "")
F = os.environ.get("FLOW_HOME", "")
FORMS = [
    ("magic tech", "magic\ntech nokit\n<< end >>\n", tech.KIT),
    ("magic tech", "tech load nokit\n", tech.KIT),
    ("magic tech", "magic -dnull -noconsole -T nokit x.tcl\n", tech.KIT),
    ("magic tech", "* NGSPICE file created from inv.ext - technology: nokit\n", tech.KIT),
    ("kit path", "export TECH_LEF = $(PDK_ROOT)/nokit/libs.ref/sky130_fd_sc_hd/techlef/"
                 "sky130_fd_sc_hd__nom.tlef\n", tech.KIT),
    ("kit path", "source $::env(PDK_ROOT)/nokit/libs.tech/netgen\n", tech.KIT),
    ("kit path", "ls ${PDK_ROOT}/nokit\n", tech.KIT),
    ("kit path", f"-rd deck={P}/nokit/libs.tech/klayout\n", tech.KIT),
    ("kit path", "$PDK_ROOT/sky130A/libs.tech/nokit\n", "magic"),       # a file not in the kit
    ("kit folder", "read_lef /elsewhere/nokit/libs.ref/x.lef\n", tech.KIT),
    ("platform path", "source $::env(FLOW_HOME)/platforms/nokit/setRC.tcl\n", tech.FLOW_PLATFORM),
    ("platform path", f"{F}/platforms/nokit/pdn.tcl\n", tech.FLOW_PLATFORM),
    ("platform path", "see platforms/nokit/tapcell.tcl\n", tech.FLOW_PLATFORM),
    ("platform path", "$(FLOW_HOME)/platforms/sky130hd/nokit.rules\n", "rcx_patterns"),
    ("platform", "export PLATFORM = nokit\n", tech.FLOW_PLATFORM),
    ("platform", "export PLATFORM ?= nokit\n", kit.OWN),
    ("platform", '{"PLATFORM": "nokit"}\n', tech.FLOW_PLATFORM),
    ("kit setting", "export PDK=nokit\n", tech.KIT),
    ("kit setting", "PDK_VARIANT := nokit\n", tech.KIT),
    ("process", "export PROCESS = nokit\n", None),                     # the platform's
    ("tech file", "magic -rcfile nokit.magicrc x.tcl\n", tech.KIT),
    ("tech file", "netgen -batch lvs a b nokit_setup.tcl out\n", tech.KIT),
    ("tech file", "klayout -b -r nokit_mr.drc\n", tech.KIT),
    ("tech file", "lyp = nokit.lyp\n", tech.FLOW_PLATFORM),
    ("tech file", "KLAYOUT_TECH_FILE = nokit.lyt\n", kit.OWN),
    ("klayout tech", "<technology>\n <name>nokit</name>\n", kit.OWN),
    ("model library", f".lib {P}/nokit/libs.tech/combined/sky130.lib.spice tt\n", tech.KIT),
    ("model library", f".include {P}/sky130A/libs.tech/combined/continuous/nokit.spice\n",
     "models_fet"),
]


@pytest.mark.parametrize("kind,damaged,right", FORMS, ids=[f"{k}:{d.strip()[:40]}" for k, d, _ in FORMS])
def test_the_scan_finds_a_wrong_kit_in_each_form(kind, damaged, right):
    right = kit.platform_process() if right is None else right
    good = damaged.replace(DAMAGE, right)
    assert kind in {r.kind for r in kit.references(good)}
    assert kit.problems(good) == []
    bad = kit.problems(damaged)
    assert bad and all(DAMAGE in p for p in bad)


def test_a_model_library_outside_the_kit(tmp_path):
    (tmp_path / "nokit").mkdir()
    lib = tmp_path / "nokit" / "models.lib"
    lib.write_text("* made up\n")
    assert kit.problems(f".lib {lib} tt\n", writes=(tmp_path,)) == \
        [f"line 1: '.lib {lib}' a model library outside kit {tech.KIT}"]
    # an include: from the kit or a folder the project writes, nowhere else
    assert kit.problems(f".include {lib}\n", writes=(tmp_path,)) == []
    assert len(kit.problems(f".include {lib}\n", writes=(paths.BUILD,))) == 1
    assert len(kit.problems(".include /nokit/models.spice\n")) == 1          # not found


# ------------------------------------------------ every deck, script and command line we write

FET_NETLIST = f"M1 d g s b {tech.NFET} w=0.65 l=0.15\nM2 d g s b {tech.PFET} w=1 l=0.15\n"
OTHER_NETLIST = "X1 a b sky130_fd_pr__res_generic_po w=0.33 l=1\n"


def words(cmd) -> str:
    return " ".join(map(str, cmd))


def generated(tmp_path) -> dict[str, str]:
    """What the project hands each tool, as text: the Magic command line, the netgen setup,
    the KLayout deck calls, the ngspice model cards at every corner (and the model file they
    include from build/), the OpenROAD route script, the ORFS design configs and KLayout
    technology and our platform's config, the kit files read for timing, comparison and
    drawing."""
    out = {
        "magic": words(magic.command("x.tcl")),
        "netgen setup": lvs.write_setup(tmp_path).read_text(),
        "klayout deck": words(klayout_drc.standalone_command(tmp_path / "x.gds", "x", tmp_path / "x.lyrdb", 1)),
        "klayout server": words(klayout_drc.server_command(tmp_path)),
        "openroad route": route_run.route_tcl([], "x.def", 1),
        "klayout tech": platform.write_lyt(tmp_path / "slewlab.lyt").read_text(),
        "sta kit lib": words(sta.kit_libs(corners.names()).values()),
        "kit lib": words(kitlib.lib_file(n) for n in corners.names()),
        "kit gds": str(compare.kit_gds()),
        "layer colours": template_png.lyp(),
    }
    for p in orfs.PLATFORMS:
        out[f"orfs {p}"] = (orfs.DESIGNS / f"{p}.mk").read_text()
    for f in ("config.mk", "setRC.tcl"):          # our platform: the kit's files it reads
        out[f"orfs platform {f}"] = (platform.PLATFORM_DIR / f).read_text()
    for c in corners.CORNERS:
        for what, netlist in (("fets", FET_NETLIST), ("section", OTHER_NETLIST)):
            card = "\n".join(models.card(c.section, netlist))
            out[f"ngspice {c.key} {what}"] = card
            for m in re.finditer(r"^\.include (\S+)", card, re.M):
                if Path(m.group(1)).is_relative_to(paths.BUILD):
                    out[f"ngspice {c.key} {Path(m.group(1)).name}"] = Path(m.group(1)).read_text()[:2000]
    return out


def test_every_generated_deck_names_only_the_kit(tmp_path):
    texts = generated(tmp_path)
    refs = {k: kit.references(t) for k, t in texts.items()}
    assert [k for k, r in refs.items() if not r] == []          # each names the kit somewhere
    assert {k: p for k, t in texts.items() if (p := kit.problems(t))} == {}
    # the FET-only card includes a model file the project cut from the kit; it names that file
    assert any(k.endswith(".spice") for k in texts)
    # each design config of the flow sets its own platform
    for p in orfs.PLATFORMS:
        assert {r.name for r in refs[f"orfs {p}"] if r.kind == "platform"} == {p}
    assert (paths.ROOT / "block" / "platform" / "config.mk").is_file()     # ours: PLATFORM_DIR


def test_a_wrong_kit_fails_every_deck(tmp_path, monkeypatch):
    """With the kit named nokit, nothing is written for a tool: one-line errors."""
    monkeypatch.setattr(tech, "KIT", DAMAGE)
    for make, error in ((lambda: magic.command("x.tcl"), ToolError),
                        (lambda: lvs.write_setup(tmp_path), ToolError),
                        (lambda: klayout_drc.server_command(tmp_path), ToolError),
                        (lambda: models.card("tt", FET_NETLIST), SimError),
                        (lambda: sta.kit_libs(corners.names()), ToolError),
                        (lambda: compare.kit_gds(), ToolError),
                        (lambda: route_run.route_tcl([], "x.def", 1), ToolError),
                        (lambda: kit.problems("tech sky130A\n"), kit.KitError)):
        with pytest.raises(error) as e:
            make()
        assert DAMAGE in str(e.value) and "\n" not in str(e.value)
    assert template_png.lyp() == ""           # KLayout's own colours, no kit path


def test_a_platform_of_no_kit_fails(tmp_path, monkeypatch):
    d = tmp_path / "platforms" / tech.FLOW_PLATFORM
    d.mkdir(parents=True)
    (d / "config.mk").write_text(f"export TECH_LEF = $(PLATFORM_DIR)/lef/{DAMAGE}.tlef\n")
    (d / "pdn.tcl").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(ToolError, match=f"not a platform of kit {tech.KIT}"):
        route_run.route_tcl([], "x.def", 1)
    (d / "config.mk").write_text("export TECH_LEF = $(PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef\n")
    assert kit.platform_path("pdn.tcl") == d / "pdn.tcl"
    monkeypatch.setattr(tech, "FLOW_PLATFORM", DAMAGE)
    with pytest.raises(kit.KitError, match=f"platform {DAMAGE} not found"):
        kit.platform_dir()


def test_an_unset_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ToolError, match="^PDK_ROOT is not set$"):
        pdk_path("libs.tech")
    with pytest.raises(SimError, match="^PDK_ROOT is not set$"):
        models.model_lib()


# ------------------------------------------------------------ every path through one place

SRC = paths.ROOT / "src" / "slewlab"
ENV = ("PDK_ROOT", "FLOW_HOME")


def _docstrings(tree) -> set[int]:
    nodes = [tree] + [n for n in ast.walk(tree)
                      if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef))]
    return {id(n.body[0].value) for n in nodes if n.body and isinstance(n.body[0], ast.Expr)
            and isinstance(n.body[0].value, ast.Constant)}


def kit_in_code(source: str, names=(tech.KIT, tech.FLOW_PLATFORM)) -> list[str]:
    """Where Python `source` reads $PDK_ROOT or $FLOW_HOME, holds their value (a path under
    them), or spells the kit's or the platform's name in a string (docstrings aside)."""
    tree = ast.parse(source)
    skip = _docstrings(tree)
    roots = [v.rstrip("/") for v in map(os.environ.get, ENV) if v]
    spelled = re.compile("|".join(rf"(?<![A-Za-z0-9]){re.escape(n)}(?![A-Za-z0-9])" for n in names))
    out = []
    for n in ast.walk(tree):
        if not (isinstance(n, ast.Constant) and isinstance(n.value, str)) or id(n) in skip:
            continue
        if n.value in ENV:
            out.append(f"line {n.lineno}: reads ${n.value}")
        elif any(r and r in n.value for r in roots):
            out.append(f"line {n.lineno}: a path under $PDK_ROOT or $FLOW_HOME")
        elif spelled.search(n.value):
            out.append(f"line {n.lineno}: spells {spelled.search(n.value).group(0)}")
    return sorted(out, key=lambda u: int(u.split(":")[0][5:]))


def test_only_kit_reads_the_roots_and_only_tech_spells_the_kit():
    own = {"kit.py": "reads $", "tech.py": "spells "}
    found = {}
    for f in sorted(SRC.rglob("*.py")):
        uses = [u for u in kit_in_code(f.read_text()) if own.get(f.name, "-") not in u]
        if uses:
            found[str(f.relative_to(paths.ROOT))] = uses
    assert found == {}
    assert kit_in_code((SRC / "kit.py").read_text()) != []       # it does read them


def test_the_code_scan_finds_a_path_built_by_hand():
    src = ('"""Doc: $PDK_ROOT/nokit."""\nimport os\n'
           'root = os.environ.get("PDK_ROOT")\n'
           'rc = f"{root}/nokit/libs.tech/magic/nokit.magicrc"\n'
           f'deck = "{P}/x"\n')
    assert kit_in_code(src, (DAMAGE,)) == ["line 3: reads $PDK_ROOT", "line 4: spells nokit",
                                           "line 5: a path under $PDK_ROOT or $FLOW_HOME"]


def kit_path_constants() -> dict[str, tuple]:
    """Module-level tuples of the package that name a path in the kit (libs.ref/libs.tech...),
    from every module under src/slewlab (views/ is a namespace package: no walk_packages)."""
    out = {}
    for f in sorted(SRC.rglob("*.py")):
        mod = ".".join(f.relative_to(SRC.parent).with_suffix("").parts).removesuffix(".__init__")
        for name, v in vars(importlib.import_module(mod)).items():
            if isinstance(v, tuple) and v and all(isinstance(x, str) for x in v) \
                    and v[0] in ("libs.ref", "libs.tech"):
                out[f"{mod}.{name}"] = v
    return out


def test_every_kit_path_of_the_package_exists():
    consts = kit_path_constants()
    assert {"slewlab.verify.models.MODEL_LIB", "slewlab.verify.klayout_drc.DECK",
            "slewlab.views.lef.TECH_LEF", "slewlab.verify.kit_xor.KIT_GDS",
            "slewlab.block.sta.KIT_LIBS", "slewlab.views.template_png.LYP"} <= set(consts)
    missing = {}
    for k, v in consts.items():
        try:
            kit.path(*v)
        except kit.KitError as e:
            missing[k] = str(e)
    assert missing == {}
    with pytest.raises(kit.KitError, match="PDK file not found"):
        kit.path("libs.ref", DAMAGE)
