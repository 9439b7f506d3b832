"""README.md's and docs/'s netlist sizes and transistor counts are what the commands give today
(slewlab.docfigures; issue 28: '763 R' where the recipe gave 742). The extractions come from
the session's cache (the cells' own tests extract the same layouts)."""
import pytest

from slewlab import docfigures as D

from conftest import built_gds


@pytest.fixture(scope="module")
def extract_dir(tmp_path_factory):
    for c in ("slewlab_voter_38", "slewlab_tmrdff_1"):
        built_gds(c)
    return tmp_path_factory.mktemp("docfigures")


def test_doc_figures_are_todays(extract_dir):
    assert D.problems(workdir=extract_dir) == []


@pytest.mark.parametrize("old,new", [
    ("742 R and 54 devices", "763 R and 54 devices"),                         # issue 28's figure
    ("has 2970 resistors and 186", "has 3007 resistors and 186"),
    ("(DICE latch, 32, assembled)", "(DICE latch, 16, assembled)"),
])
def test_changed_figure_fails(extract_dir, old, new):
    def damaged(f):
        text = D.read(f)
        return text.replace(old, new) if f == "README.md" else text
    assert old in " ".join(D.read("README.md").split())
    got = D.problems(text_of=damaged, workdir=extract_dir)
    assert len(got) == 1 and new.split()[0].strip("(") in got[0], got


def test_reworded_sentence_fails(extract_dir):
    claims = [c for c in D.CLAIMS if c.file.startswith("docs/")]
    got = D.problems(claims, text_of=lambda f: D.read(f).replace("today's R+C extraction:", "now:"),
                     workdir=extract_dir)
    assert len(got) == 1 and "no sentence matches" in got[0]
