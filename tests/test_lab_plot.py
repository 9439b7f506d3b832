"""`lab-report --png`: the fitted line is drawn through h = 0, the axes start at 0, and tau
and p are marked (issue 8.8). Synthetic figures: no simulation."""
import pytest

from slewlab.labs import report

TAU, P = 30e-12, 0.8


def _figures(gates=None):
    pts = [{"h": h, "rise": 0, "fall": 0, "avg": TAU * (h + P)} for h in (1, 2, 3, 4)]
    x = {"tau": TAU, "p_inv": P, "points": pts}
    if gates:
        x["gates"] = gates
    return {"fanouts": [1, 2, 3, 4], "corners": {"tt": x}}


def _fig(r):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt, report._plot_corner(plt, "lab1_inverter", "tt", r["corners"]["tt"], r["fanouts"])


def test_fit_line_through_zero_and_marks():
    plt, fig = _fig(_figures())
    ax = fig.axes[0]
    assert ax.get_xlim()[0] == 0 and ax.get_ylim()[0] == 0
    fits = [ln for ln in ax.lines if ln.get_linestyle() == "-"]
    assert len(fits) == 1
    xs, ys = fits[0].get_xdata(), fits[0].get_ydata()
    assert xs[0] == 0 and ys[0] == pytest.approx(P * TAU * 1e12)           # intercept p tau
    assert (ys[1] - ys[0]) / (xs[1] - xs[0]) == pytest.approx(TAU * 1e12)  # slope tau (g = 1)
    texts = " ".join(t.get_text() for t in ax.texts)
    assert f"tau = {TAU * 1e12:.1f} ps" in texts and f"p_inv = {P:.2f}" in texts
    assert "h = 1..4" in ax.get_title()
    plt.close(fig)


def test_each_gate_gets_its_line():
    g = {"inv.A": {"points": _figures()["corners"]["tt"]["points"], "g": 1.0, "p": P},
         "nand2.A": {"points": [{"h": h, "avg": TAU * (1.2 * h + 1.5)} for h in (1, 2, 3, 4)], "g": 1.2, "p": 1.5}}
    plt, fig = _fig(_figures(g))
    fits = [ln for ln in fig.axes[0].lines if ln.get_linestyle() == "-"]
    assert sorted(ln.get_ydata()[0] for ln in fits) == pytest.approx(sorted([P * TAU * 1e12, 1.5 * TAU * 1e12]))
    plt.close(fig)
