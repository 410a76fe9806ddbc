import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import norm

from model import link
from model import statistical as stat
from tests import lone_bit
from tests.test_link import offsets

UI = link.UI
DT = link.DT
PS = 1e-12
MV = 1e-3


def timing(even_rise=100 * PS, even_fall=112 * PS, odd_rise=505 * PS, odd_fall=515 * PS,
           changed=0.0):
    return offsets(even_rise, even_fall, odd_rise, odd_fall, changed)


def shaped(volts, length=1000, rise=250 * PS, overshoot=0.08, settle=150 * PS, tail=0.0,
           slow=2e-9):
    """A raised-cosine edge with a decaying overshoot and an optional slow tail, settled
    exactly at its last sample."""
    t = np.arange(length) * DT
    edge = np.where(t < rise, 0.5 - 0.5 * np.cos(np.pi * t / rise), 1.0)
    after = np.clip(t - rise, 0, None)
    fade = np.clip(1 - after / (t[-1] - rise), 0, 1)
    ring = overshoot * np.exp(-after / settle) * fade * (t >= rise)
    creep = tail * (1 - np.exp(-after / slow) * fade) * (t >= rise)
    return volts * (edge * (1 - tail) + creep + ring)


def synthetic(pre=-0.05, main=0.3, post=-0.1, changed=17 * PS, **shape):
    steps = {tap: {"rise": shaped(volts, **shape), "fall": -shaped(volts, **shape)}
             for tap, volts in (("pre", pre), ("main", main), ("post", post))}
    return link.Link(steps=steps, baseline=-(pre + main + post) / 2,
                     offsets=timing(changed=changed))


def flat(volts, length=400):
    return {"rise": np.full(length, float(volts)), "fall": np.full(length, -float(volts))}


def flat_link(main=0.1, post=0.0, baseline=None):
    steps = {"pre": flat(0.0), "main": flat(main), "post": flat(post)}
    baseline = -(main + post) / 2 if baseline is None else baseline
    return link.Link(steps=steps, baseline=baseline, offsets=timing(even_fall=100 * PS,
                                                                    odd_fall=505 * PS))


def prbs(order, feedback, count):
    """Maximal-length sequence of x^order + x^feedback + 1 from the all-ones state."""
    state, mask, bits = (1 << order) - 1, (1 << order) - 1, []
    for _ in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (feedback - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return np.array(bits)


def old_opening(model, phases):
    """Noise-free opening of the lone-bit sum."""
    time, even, odd = lone_bit.bit_pulses(model)
    centre = time[int(np.argmax(np.abs(even + odd)))] / UI
    out = []
    for phase in phases:
        sides = []
        for parity in (0, 1):
            main, others = lone_bit.cursors(time, even, odd, centre + phase, UI, parity)
            sides.append(2 * main - 2 * np.abs(others).sum())
        out.append(min(sides))
    return centre, np.array(out)


# exact near sums against the model's own waveform

def test_opening_matches_the_waveform_with_history():
    """Steps of 2.5 UI see eight bits, so two periods of PRBS9 show every pattern in both
    slot parities; the lone-bit sum misses the history delay of the tap lines."""
    model = synthetic()
    bits = prbs(9, 5, 8 + 2 * 511 + 8)
    assert len({tuple(bits[i:i + 9]) for i in range(511)}) == 511
    time, volts = link.waveform(model, bits)
    phases, lowest, highest = stat.extremes(model, link.PHASES_PER_UI)
    ours = lowest - highest
    centre, old = old_opening(model, phases)
    assert stat.Eye(stat.Terms(model)).centre((1, 1, 1)) == pytest.approx(centre, abs=1e-9)

    slots = np.arange(8, 8 + 2 * 511)
    ones = bits[slots] == 1
    sampled = []
    for phase in phases:
        index = np.round((slots + centre + phase) * UI / DT).astype(int)
        sampled.append((volts[index][ones].min(), volts[index][~ones].max()))
    sampled = np.array(sampled)
    assert np.max(np.abs(lowest - sampled[:, 0])) <= link.BIN
    assert np.max(np.abs(highest - sampled[:, 1])) <= link.BIN
    sampled = sampled[:, 0] - sampled[:, 1]

    step = 1 / link.PHASES_PER_UI
    assert np.max(np.abs(ours - sampled)) <= link.BIN
    assert abs(np.mean(ours > 0) - np.mean(sampled > 0)) <= step
    assert np.max(np.abs(old - sampled)) > 50 * link.BIN
    assert abs(np.mean(old > 0) - np.mean(sampled > 0)) > step


def test_far_edges_are_exact_without_history():
    """Offsets by slot parity alone make the far edges linear in the bits, so the
    extremes do not depend on the near window."""
    model = synthetic(changed=0.0, length=8000, tail=0.15, slow=1.2e-9)
    model.offsets = timing(even_fall=100 * PS, odd_fall=505 * PS)
    narrow = stat.extremes(model, 50)
    wide = stat.extremes(model, 50, before=7, after=3)
    assert np.max(np.abs(narrow[1] - wide[1])) < 1e-9
    assert np.max(np.abs(narrow[2] - wide[2])) < 1e-9
    assert np.ptp(narrow[1]) > 0.1


def test_near_window_covers_the_far_offsets():
    """A slow tail puts edges outside the near window; widening it moves the height
    and width by little."""
    model = synthetic(length=8000, tail=0.15, slow=1.2e-9)
    narrow = stat.Eye(stat.Terms(model))
    wide = stat.Eye(stat.Terms(model, before=7, after=3))
    args = ((1.0, 1.0, 1.0), model.baseline, link.RJ_RMS, link.NOISE_RMS, link.SENSITIVITY)
    height = narrow.height(*args, -12.0, stat.HEIGHT_BAND, 50)[0]
    wider = wide.height(*args, -12.0, stat.HEIGHT_BAND, 50)[0]
    assert abs(height - wider) < 0.5 * MV
    widths = [link.open_width(*eye.eye(*args, 50)) for eye in (narrow, wide)]
    assert abs(widths[0] - widths[1]) <= 1 / 50


# against the lone-bit sum without history

@pytest.mark.parametrize("shape", [{}, {"length": 8000, "tail": 0.15, "slow": 1.2e-9}])
def test_statistical_eye_equals_the_old_one_without_history(shape):
    """With offsets by slot parity alone every edge is linear in the bits, so both sums
    are exact, with or without far edges; they differ by the density's bin rounding.
    With rise and fall 12 ps apart the lone-bit sum counts a rise and a fall where a
    line holds 1, so only the width is held to agree."""
    model = synthetic(changed=0.0, **shape)
    phases, apart = stat.statistical_eye(model, phases_per_ui=50)
    old = lone_bit.statistical_eye(model, phases_per_ui=50)[1]
    assert abs(link.open_width(phases, apart) - link.open_width(phases, old)) <= 1 / 50

    model.offsets = timing(even_fall=100 * PS, odd_fall=505 * PS)
    phases, ours = stat.statistical_eye(model, phases_per_ui=50)
    old_phases, old = lone_bit.statistical_eye(model, phases_per_ui=50)
    assert np.array_equal(phases, old_phases)
    shown = old > -stat.BER_CAP
    assert shown.sum() > 10
    assert np.max(np.abs(ours[shown] - old[shown])) < 0.05
    assert link.open_width(phases, ours) == link.open_width(phases, old)


# eye height

@pytest.mark.parametrize("swing, noise", [(0.1, 5 * MV), (0.2, 5 * MV), (0.1, 2.5 * MV)])
def test_eye_height_known_answer(swing, noise):
    model = flat_link(main=swing)
    height, _ = stat.eye_height(model, rj=0.0, noise=noise, phases_per_ui=50)
    expected = swing - 2 * norm.isf(1e-12) * noise - link.SENSITIVITY
    assert height == pytest.approx(expected, abs=0.1 * MV)


def test_eye_height_weighs_the_patterns_and_jitter():
    # the post tap lowers half the ones and half the zeros by 20 mV, so the inner
    # levels are +-40 mV with half the bits each
    model = flat_link(main=0.1, post=-0.02)
    height, _ = stat.eye_height(model, noise=5 * MV, phases_per_ui=50)

    def tail(u):
        inner, outer = norm.cdf((u - 0.04) / (5 * MV)), norm.cdf((u - 0.06) / (5 * MV))
        return 0.5 * inner + 0.5 * outer - 1e-12

    upper = brentq(tail, 0.0, 0.04)
    assert height == pytest.approx(2 * upper - link.SENSITIVITY, abs=0.1 * MV)

    # ones and zeros swapped by a falling main step
    inverted = flat_link(main=-0.1)
    assert stat.eye_height(inverted, rj=0.0, phases_per_ui=50)[0] < -0.15


def test_eye_height_band_holds_the_best_phase():
    """A strong pre-cursor and a slow edge put the best phase well off the pulse peak;
    the band found by the first pass holds it."""
    model = synthetic(pre=-0.1, post=-0.05, length=3000, tail=0.1, slow=0.8e-9, rise=400 * PS)
    eye = stat.Eye(stat.Terms(model))
    args = ((1.0, 1.0, 1.0), model.baseline, link.RJ_RMS, link.NOISE_RMS, link.SENSITIVITY,
            -12.0)
    banded = eye.height(*args, stat.HEIGHT_BAND, 100)
    whole = eye.height(*args, 0.5, 100)
    assert abs(whole[1]) > 2 * stat.HEIGHT_BAND
    assert banded[0] == pytest.approx(whole[0], abs=0.05 * MV)


# fast path

def unit_link(length=6000, changed=17 * PS):
    steps = {tap: {"rise": shaped(volts, length=length, tail=0.1, slow=1e-9),
                   "fall": -shaped(volts, length=length, tail=0.1, slow=1e-9)}
             for tap, volts in (("pre", -0.012), ("main", 0.012), ("post", -0.012))}
    return link.Link(steps=steps, baseline=0.0, offsets=timing(changed=changed))


def test_basis_matches_direct_evaluation_in_both_orders():
    unit = unit_link()
    better, worse = (1, 24, 5), (6, 14, 10)
    direct = {w: stat.eye_height(stat.Basis(unit).link(w), phases_per_ui=100) for w in
              (better, worse)}
    assert direct[better][0] > direct[worse][0] + 5 * MV
    for order in ((better, worse), (worse, better)):
        basis = stat.Basis(unit)
        for weights in order:
            got = basis.eye_height(weights, phases_per_ui=100)
            assert got[0] == pytest.approx(direct[weights][0], abs=1e-6)
            assert got[1] == pytest.approx(direct[weights][1], abs=1e-9)

    scaled = stat.Basis(unit).link(better)
    assert scaled.baseline == pytest.approx(-(-1 + 24 - 5) * 0.012 / 2)
    assert np.allclose(scaled.steps["post"]["rise"], 5 * unit.steps["post"]["rise"])
    phases, ours = stat.Basis(unit).eye(better, phases_per_ui=50)
    direct_phases, direct_eye = stat.statistical_eye(scaled, phases_per_ui=50)
    assert np.array_equal(phases, direct_phases)
    assert np.max(np.abs(ours - direct_eye)) < 1e-6


# garbled inputs

def broken_links():
    missing = synthetic()
    del missing.steps["post"]
    nan = synthetic()
    nan.steps["main"]["rise"] = nan.steps["main"]["rise"].copy()
    nan.steps["main"]["rise"][100] = np.nan
    empty = synthetic()
    empty.steps["pre"]["fall"] = np.array([])
    late = synthetic()
    late.offsets["main"][("odd", "rise", "held")] = 2 * UI
    lopsided = synthetic()
    lopsided.steps["main"]["fall"] = -0.5 * lopsided.steps["main"]["rise"]
    return [missing, nan, empty, late, lopsided]


@pytest.mark.parametrize("index", range(5))
def test_garbled_links_fail(index):
    model = broken_links()[index]
    with pytest.raises(ValueError):
        stat.statistical_eye(model, phases_per_ui=20)
    with pytest.raises(ValueError):
        stat.eye_height(model, phases_per_ui=20)
    with pytest.raises(ValueError):
        stat.Basis(model)


def test_garbled_settings_fail():
    model = flat_link()
    with pytest.raises(ValueError):
        stat.statistical_eye(model, noise=0.0, phases_per_ui=20)
    with pytest.raises(ValueError):
        stat.eye_height(model, sensitivity=float("nan"), phases_per_ui=20)
    with pytest.raises(ValueError):
        stat.eye_height(model, target=3.0, phases_per_ui=20)
    basis = stat.Basis(unit_link(length=1000))
    for weights in ((1, 2), (-1, 20, 5), (0, 0, 0), (1, float("inf"), 2)):
        with pytest.raises(ValueError):
            basis.eye_height(weights)


# decades

def test_ber_decades_cap():
    assert stat.ber_decades([-3.0, -180.0, -5.0]) == stat.BER_CAP
    assert stat.ber_decades([-180.0, -3.0]) == stat.BER_CAP
    assert stat.ber_decades([-3.0, -15.0]) == 15.0
    assert stat.ber_decades([-15.0, -3.0]) == 15.0
    assert stat.ber_decades([-30.0], cap=25.0) == 25.0
    with pytest.raises(ValueError):
        stat.ber_decades([])
    with pytest.raises(ValueError):
        stat.ber_decades([-3.0, float("nan")])
    with pytest.raises(ValueError):
        stat.ber_decades([-3.0], cap=0.0)


def test_far_density_is_the_old_one():
    values = np.random.default_rng(7).normal(0, 2 * MV, 60)
    reach, density = stat.far_density(values)
    volts, old = link.isi_density(values)
    assert volts[reach] == 0.0
    assert np.allclose(density, old, rtol=1e-9, atol=1e-300)
