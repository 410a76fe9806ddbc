"""tree16 and the lane's clock_ffe level at tt: PRBS7 from the word flops to the taps, with stage margins."""

import pytest

from bench import prbs
from bench import tree_tb as tb


@pytest.mark.long
def test_tree_prbs_at_tt():
    """About 11 CPU minutes at tt (14 words, about 96 ns)."""
    res, cpu = tb.run("tt", words=14)
    tb.report("tt", res, cpu)
    assert res["bits"] >= prbs.PERIOD
    assert res["errors"] == 0
    assert res["pre_errors"] == 0 and res["post_errors"] == 0
    assert (-res["pre_lag"]) % prbs.PERIOD == 1 and res["post_lag"] == 1
    for name, _, _, _, _ in tb.STAGES:
        margin, side = res[f"sample_{name}"]
        assert margin >= 0.25, f"{name}: sampled {margin:.3f} of a bit from a transition ({side})"
    for name, _, _, _ in tb.MUXES:
        tsq, tcq = res[f"mux_{name}"]
        assert tcq - tsq >= 20e-12, f"{name}: select {tsq * 1e12:.0f} ps, latch {tcq * 1e12:.0f} ps"
    assert res["tap_skew"] <= 0.03 * tb.UI
    assert tb.misses(res) == []
