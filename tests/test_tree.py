"""tree16 and the lane's clock_ffe level: PRBS7 from the lane's word lines to the taps, with stage
margins, and the 16:8 input latch's capture of d."""

import numpy as np
import pytest

from bench import prbs, sources
from bench import tree_tb as tb

NS = 1e-9
PS = 1e-12


@pytest.mark.long
def test_tree_prbs_at_tt():
    """About 13 CPU minutes at tt (the edge run, then 14 words, about 96 ns)."""
    res, cpu = tb.run("tt", words=14)
    tb.report("tt", res, cpu)
    assert res["bits"] >= prbs.PERIOD
    assert res["errors"] == 0
    assert res["pre_errors"] == 0 and res["post_errors"] == 0
    assert (-res["pre_lag"]) % prbs.PERIOD == 1 and res["post_lag"] == 1
    for name in tb.SAMPLED_STAGES:
        margin, side = res[f"sample_{name}"]
        assert margin >= 0.25, f"{name}: sampled {margin:.3f} of a bit from a transition ({side})"
    for name, _, _, _ in tb.MUXES:
        tsq, tcq = res[f"mux_{name}"]
        assert tcq - tsq >= 20e-12, f"{name}: select {tsq * 1e12:.0f} ps, latch {tcq * 1e12:.0f} ps"
    assert res["tap_skew"] <= 0.03 * tb.UI
    assert tb.misses(res) == []
    assert tb.arrival_misses(res) == []


@pytest.mark.long
def test_latest_d_meets_the_latch_at_ss():
    """About 10 CPU minutes on two cores: the edge run, then two bisections of ten short runs."""
    window = sources.read_window()
    figures = tb.capture("ss")
    tb.capture_report("ss", figures, window)
    assert window.latest <= 3.2 * NS - figures["ck_rx"] - figures["setup"]


# tree deck

def test_tree_deck_takes_the_lanes_clock_reset_and_word_lines():
    words = 4
    deck, info = tb.build_deck("tt", words, 4.5 * NS, 2.5 * NS)
    circuit = deck.split(".control")[0]
    bits = prbs.prbs7(16 * words)
    assert info["bits"] == bits and info["edge"] == 4.5 * NS and info["arrival"] == 2.5 * NS
    assert info["stop"] == pytest.approx(4.5 * NS + words * sources.WORD_PERIOD + 2 * NS)
    expected = sources.bench_clock(1.8) + sources.divider_reset(1.8)
    expected += sources.word_lines(1.8, prbs.words16(bits), 4.5 * NS, 2.5 * NS)
    assert "\n".join(expected) in circuit
    assert "dfxtp" not in deck
    driven = {line.split()[1] for line in circuit.splitlines() if line.startswith(("v", "V"))}
    assert driven == {"vdd", "vss", "ck_src", "rst_src"} | {f"dsrc{bit}" for bit in range(16)}
    assert "xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15" in circuit
    assert f"tran 10p {info['stop']:.4e}" in deck


def passing_result():
    res = {f"sample_{name}": (0.3, "setup") for name, _, _, _, _ in tb.STAGES}
    res.update({f"mux_{name}": (100e-12, 125e-12) for name, _, _, _ in tb.MUXES})
    res.update(tap_skew=5e-12, bits=180, errors=0, pre_errors=0, post_errors=0,
               pre_lag=prbs.PERIOD - 1, post_lag=1, d_arrival=2.505 * NS, arrival=2.5 * NS)
    return res


def test_misses_leave_the_16_8_row_out_of_the_sampling_rule():
    res = passing_result()
    res["sample_16:8"] = (0.1, "setup")
    assert tb.misses(res) == []
    for name in tb.SAMPLED_STAGES:
        res = passing_result()
        res[f"sample_{name}"] = (0.24, "hold")
        assert len(tb.misses(res)) == 1, name


@pytest.mark.parametrize("off, count", [(19 * PS, 0), (-19 * PS, 0), (21 * PS, 1), (-21 * PS, 1)])
def test_arrival_misses_either_way(off, count):
    res = passing_result()
    res["d_arrival"] = res["arrival"] + off
    assert len(tb.arrival_misses(res)) == count


# 16:8 capture

def ramp(time, centre, width, falling):
    wave = np.clip((time - centre) / width + 0.5, 0, 1)
    return 1 - wave if falling else wave


def test_replay_moves_the_waveform_to_its_place():
    time = np.arange(0, 10 * NS, 20 * PS) + 7 * PS
    wave = 1.8 * ramp(time, 8.0 * NS, 150 * PS, True)
    text = tb.replay(time, wave, 8.0 * NS, 0.8 * NS)
    body = " ".join(line.removeprefix("+ ") for line in text.splitlines())
    numbers = [float(x) for x in body.removeprefix("pwl(").removesuffix(")").split()]
    t, v = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert t[0] == 0 and v[0] == pytest.approx(1.8)
    assert np.all(np.diff(t) > 0)
    assert 0.2 * NS <= t[1] < 0.22 * NS and 1.38 * NS < t[-1] <= 1.4 * NS
    assert np.interp(0.8 * NS, t, v) == pytest.approx(0.9, abs=1e-3)
    assert np.interp(0.8 * NS + 50 * PS, t, v) == pytest.approx(1.8 * (1 - 5 / 6), abs=1e-3)
    with pytest.raises(ValueError):
        tb.replay(time[:3], wave[:3], 8.0 * NS, 0.8 * NS)
    with pytest.raises(ValueError):
        tb.replay(time, wave, 8.0 * NS, 0.5 * NS)


def test_latch_took_reads_the_new_level():
    assert tb.latch_took(1.7, True, 1.8) and not tb.latch_took(1.0, True, 1.8)
    assert tb.latch_took(0.1, False, 1.8) and not tb.latch_took(1.7, False, 1.8)
    assert not tb.latch_took(0.1, True, 1.8)
    with pytest.raises(ValueError):
        tb.latch_took(float("nan"), True, 1.8)


def capture_waves(change=55 * PS, delay=132 * PS, taken=True, rising=True, vdd=1.71):
    """A capture run: the port falls at CAPTURE_FALL, the latch clock delay later, d0 at
    change after the port, and the latch output at the new level or the old."""
    time = np.arange(0, tb.CAPTURE_STOP, 2 * PS) + 0.3 * PS
    fall = tb.CAPTURE_FALL
    d = ramp(time, fall + change, 60 * PS, not rising)
    new = 1.0 if rising else 0.0
    q = np.full(time.size, new if taken else 1 - new)
    waves = {"ck156": vdd * ramp(time, fall, 120 * PS, True),
             "xtree.ck156_latch": vdd * ramp(time, fall + delay, 80 * PS, True),
             "d0": vdd * d, "xtree.a0_a": vdd * q}
    return time, waves


@pytest.mark.parametrize("rising", [True, False])
def test_capture_trial_known_answer(rising):
    time, waves = capture_waves(change=55 * PS, delay=132 * PS, rising=rising)
    result = tb.capture_trial(time, waves, 1.71, rising)
    assert result["ck_rx"] == pytest.approx(132 * PS, abs=0.05 * PS)
    assert result["change"] == pytest.approx(55 * PS, abs=0.05 * PS)
    assert result["taken"]
    time, waves = capture_waves(change=-20 * PS, delay=111 * PS, taken=False, rising=rising)
    result = tb.capture_trial(time, waves, 1.71, rising)
    assert result["ck_rx"] == pytest.approx(111 * PS, abs=0.05 * PS)
    assert result["change"] == pytest.approx(-20 * PS, abs=0.05 * PS)
    assert not result["taken"]


def test_capture_trial_refuses_a_swapped_missing_or_short_run():
    time, waves = capture_waves(rising=True)
    with pytest.raises(ValueError):
        tb.capture_trial(time, waves, 1.71, False)
    still = dict(waves, **{"xtree.ck156_latch": np.full(time.size, 1.71)})
    with pytest.raises(ValueError):
        tb.capture_trial(time, still, 1.71, True)
    short = time < tb.CAPTURE_READ - 50 * PS
    with pytest.raises(ValueError):
        tb.capture_trial(time[short], {k: v[short] for k, v in waves.items()}, 1.71, True)
    bad = dict(waves, **{"xtree.a0_a": np.full(time.size, np.nan)})
    with pytest.raises(ValueError):
        tb.capture_trial(time, bad, 1.71, True)


def test_latest_taken_bisects_to_the_limit():
    limit = 0.8 * NS + 37.3 * PS
    calls = []

    def trial(change):
        calls.append(change)
        return {"taken": change <= limit, "change": change}

    taken, refused = tb.latest_taken(trial, 0.4 * NS, 1.1 * NS)
    assert taken["change"] <= limit < refused["change"]
    assert refused["change"] - taken["change"] <= tb.CAPTURE_RESOLUTION
    assert len(calls) == 2 + 8
    with pytest.raises(ValueError):
        tb.latest_taken(trial, 0.85 * NS, 1.1 * NS)
    with pytest.raises(ValueError):
        tb.latest_taken(trial, 0.4 * NS, 0.8 * NS)


def test_capture_limits_in_both_orders():
    rise = {"ck_rx": 132 * PS, "change": 60 * PS, "taken": True}
    fall = {"ck_rx": 131 * PS, "change": 55 * PS, "taken": True}
    for taken in ({"rise": rise, "fall": fall}, {"fall": fall, "rise": rise}):
        figures = tb.capture_limits(taken)
        assert figures["ck_rx"] == pytest.approx(132 * PS)
        assert figures["capture"] == pytest.approx(55 * PS)
        assert figures["setup"] == pytest.approx(77 * PS)
        assert figures["latest_allowed"] == pytest.approx(2.991 * NS)
        assert figures["capture_rise"] == pytest.approx(60 * PS)
        assert figures["capture_fall"] == pytest.approx(55 * PS)
    with pytest.raises(ValueError):
        tb.capture_limits({})
