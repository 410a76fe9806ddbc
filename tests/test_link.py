import math

import numpy as np
import pytest
from scipy.stats import norm

from bench import link_tb, prbs
from model import link, statistical

UI = link.UI
PS = 1e-12
MV = 1e-3


def flat_step(volts, length=2000):
    """A step that jumps at once and holds, on the model's grid."""
    return np.full(length, float(volts))


def offsets(even_rise=100 * PS, even_fall=100 * PS, odd_rise=500 * PS, odd_fall=500 * PS,
            changed=0.0):
    one = {}
    for history, late in (("held", 0.0), ("changed", changed)):
        one.update({("even", "rise", history): even_rise + late,
                    ("even", "fall", history): even_fall + late,
                    ("odd", "rise", history): odd_rise + late,
                    ("odd", "fall", history): odd_fall + late})
    return {tap: dict(one) for tap in link.TAPS}


def both(volts):
    return {"rise": flat_step(volts), "fall": flat_step(-volts)}


def ideal_link(main=1.0, pre=0.0, post=0.0, baseline=-0.5, timing=None):
    steps = {"pre": both(pre), "main": both(main), "post": both(post)}
    return link.Link(steps=steps, baseline=baseline, offsets=timing or offsets())


def slot_level(time, volts, n, phase=0.5):
    """Level in slot n, sampled phase UI after its start with the default offsets."""
    return float(np.interp(n * UI + 100 * PS + phase * UI, time, volts))


# waveform

def test_tap_streams_lead_and_lag():
    streams = link.tap_streams([1, 0, 0, 1])
    assert list(streams["main"]) == [1, 0, 0, 1]
    assert list(streams["pre"]) == [0, 0, 1, 1]
    assert list(streams["post"]) == [0, 1, 0, 0]
    with pytest.raises(ValueError):
        link.tap_streams([1, 2, 0])


def test_waveform_levels_with_side_taps():
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0]
    model = ideal_link(main=1.0, pre=-0.25, post=-0.125, baseline=0.1)
    time, volts = link.waveform(model, bits)
    streams = link.tap_streams(bits)
    for n in range(len(bits)):
        expected = (0.1 + streams["main"][n] - 0.25 * streams["pre"][n]
                    - 0.125 * streams["post"][n])
        assert abs(slot_level(time, volts, n) - expected) < 1e-9


def test_waveform_edges_land_on_their_offsets():
    timing = offsets(even_rise=90 * PS, even_fall=130 * PS, odd_rise=470 * PS, odd_fall=530 * PS,
                     changed=15 * PS)
    model = ideal_link(timing=timing)
    bits = [0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 0, 1, 0, 0]
    time, volts = link.waveform(model, bits)
    level = 0.0
    crossings = {}
    history = [0, 0] + bits
    for n, (before, after) in enumerate(zip([0] + bits[:-1], bits)):
        if before == after:
            continue
        lo, hi = (n // 2) * 2 * UI, (n // 2) * 2 * UI + 2 * UI
        inside = (time >= lo) & (time < hi)
        t, v = time[inside], volts[inside]
        index = np.flatnonzero((v[:-1] - level) * (v[1:] - level) <= 0)
        key = ("even" if n % 2 == 0 else "odd", "rise" if after else "fall",
               "held" if history[n] == after else "changed")
        hits = [t[i] - lo for i in index if (v[i + 1] > v[i]) == (key[1] == "rise")]
        crossings[key] = min(hits, key=lambda x: abs(x - timing["main"][key]))
    assert len(crossings) == 8
    for key, expected in timing["main"].items():
        assert abs(crossings[key] - expected) <= 1.01 * link.DT, key


def test_waveform_holds_a_step_past_its_length():
    model = ideal_link()
    model.steps["main"] = {"rise": np.linspace(0, 1, 500), "fall": np.linspace(0, -1, 500)}
    time, volts = link.waveform(model, [1] + [1] * 40)
    assert abs(volts[-1] - 0.5) < 1e-9


def test_waveform_refuses_a_broken_link():
    model = ideal_link()
    del model.offsets["post"]
    with pytest.raises(ValueError):
        link.waveform(model, [0, 1, 0])
    model = ideal_link(timing=offsets(odd_rise=900 * PS))
    with pytest.raises(ValueError):
        link.waveform(model, [0, 1, 0])


# PRBS eye

def test_prbs_eye_of_an_ideal_link():
    eye = link.prbs_eye(ideal_link(main=0.6, baseline=-0.3), window_ui=131, history_periods=1)
    assert eye.errors == 0 and eye.bits == 129
    assert abs(eye.height_mv - 600) < 0.5
    assert eye.width_ui > 0.98


def test_prbs_eye_narrows_with_duty_error():
    even = link.prbs_eye(ideal_link(), history_periods=1)
    short = link.prbs_eye(ideal_link(timing=offsets(odd_rise=440 * PS, odd_fall=440 * PS)),
                          history_periods=1)
    # the odd slot starts 60 ps early, so one of the two slots is 0.85 UI
    assert abs(short.width_ui - 0.85) < 0.02
    assert even.width_ui > 0.98


# statistical eye

def test_isi_density_known_answer():
    volts, probability = link.isi_density([0.01, -0.02], bin_volts=1e-3)
    nonzero = {round(v * 1e3): p for v, p in zip(volts, probability) if p > 0}
    assert nonzero == {-30: 0.25, -10: 0.25, 10: 0.25, 30: 0.25}


def test_statistical_eye_of_a_clean_link():
    model = ideal_link(main=0.1, baseline=-0.05)
    phases, log_ber = statistical.statistical_eye(model, rj=0.0, phases_per_ui=40)
    # 50 mV a side, 5 mV of noise and 5 mV of half sensitivity: Q(9)
    expected = norm.logcdf(-9) / math.log(10)
    assert abs(link.ber_decades(log_ber) + expected) < 0.05


def humped_step(volts, hump=1 * MV, length=2000):
    """A step that jumps at once with a small hump over its first UI, so that a lone bit
    peaks mid-UI and its eye's edges stay sharp."""
    t = np.arange(length) * link.DT
    return volts + math.copysign(hump, volts) * np.where(t < UI, np.sin(np.pi * t / UI), 0.0)


def sharp_link():
    model = ideal_link(main=0.1, baseline=-0.05)
    model.steps["main"] = {"rise": humped_step(0.1), "fall": humped_step(-0.1)}
    return model


def test_jitter_weights_known_answer():
    rj, step = 2 * PS, 2 * PS
    shifts, log_weights = link.jitter_weights(rj, step)
    weights = np.exp(log_weights)
    assert shifts[-1] * step >= 8 * rj and list(shifts) == list(-shifts[::-1])
    assert weights.sum() == pytest.approx(1.0, abs=1e-12)
    assert weights[shifts == 0][0] == pytest.approx(1 - 2 * norm.sf(0.5), rel=1e-9)
    # the far bins keep their Gaussian mass, 7.5 to 8.5 sigma
    assert weights[-1] == pytest.approx(norm.sf(7.5) - norm.sf(8.5), rel=1e-6)
    assert weights[shifts >= 4].sum() == pytest.approx(norm.sf(3.5) - norm.sf(8.5), rel=1e-6)
    wide = link.jitter_weights(2 * rj, step)[0]
    assert wide[-1] == 2 * shifts[-1]


@pytest.mark.parametrize("rj", [0.0, -2 * PS, float("nan")])
def test_jitter_weights_refuse_no_jitter(rj):
    with pytest.raises(ValueError):
        link.jitter_weights(rj, 2 * PS)


@pytest.mark.parametrize("rj", [2 * PS, 4 * PS])
def test_statistical_eye_jitter_tail_is_gaussian(rj):
    """Eye edges without jitter are sharp and fall on the first phase, so n phase steps
    inside either edge the rate is half the Gaussian tail of that distance (half the
    neighbours differ), the edge known to half a step. The width at 1e-12 is then the
    UI less twice the distance where that tail is 1e-12, 6.93 sigma."""
    model = sharp_link()
    phases, log_ber = statistical.statistical_eye(model, rj=0.0)
    assert phases[0] == -0.5 and log_ber[0] > -1 and np.all(log_ber[1:] < -18)

    phases, log_ber = statistical.statistical_eye(model, rj=rj)
    step = UI / phases.size
    for n in range(2, int(7.5 * rj / step) + 1):
        high = math.log10(0.5 * norm.sf((n - 0.5) * step / rj))
        low = math.log10(0.5 * norm.sf((n + 0.5) * step / rj))
        for side in (log_ber[n], log_ber[-n]):
            assert low - 1e-9 <= side <= high + 1e-9, (n, side, low, high)

    expected = 1 - 2 * norm.isf(2e-12) * rj / UI
    assert abs(link.open_width(phases, log_ber) - expected) <= 1.5 * step / UI


def test_ber_decades_and_width_pick_the_best():
    assert link.ber_decades([-3.0, -20.0, -5.0]) == 20.0
    assert link.ber_decades([-20.0, -3.0]) == 20.0
    with pytest.raises(ValueError):
        link.ber_decades([])
    with pytest.raises(ValueError):
        link.ber_decades([-3.0, float("nan")])
    values = np.array([-1, -13, -14, -2, -15, -16, -17, -1.0])
    assert link.open_width(np.arange(8) / 8, values) == 3 / 8
    wrapped = np.array([-13, -14, -1, -1, -1, -1, -1, -15.0])
    assert link.open_width(np.arange(8) / 8, wrapped) == 3 / 8


def test_error_pct_both_ways():
    assert link.error_pct(330.0, 300.0) == pytest.approx(10.0)
    assert link.error_pct(270.0, 300.0) == pytest.approx(10.0)
    assert link.error_pct(300.0, 330.0) == pytest.approx(100 * 30 / 330)
    assert link.error_pct(370.0, -202.0) == pytest.approx(100 * 572 / 202)
    assert link.error_pct(0.85, 0.0) == 100.0
    assert link.error_pct(0.0, 0.0) == 0.0
    with pytest.raises(ValueError):
        link.error_pct(float("nan"), 1.0)
    with pytest.raises(ValueError):
        link.error_pct(1.0, float("inf"))


# block-run measurements

def step_run(drift=0.0, constant=6e-9):
    """A synthetic step run: the line rises at 1 ns; the far end follows 5.5 ns later
    with a 1 ns rise and a slow tail."""
    time = np.arange(0, link_tb.STEP_START + link_tb.STEP_LENGTH + 10 * PS, 5 * PS)
    line = 1.8 * np.clip((time - 1e-9) / 100e-12, 0, 1)
    tau = np.maximum(time - 6.55e-9, 0)
    far = (-0.3 + drift * time / 1e-9
           + 0.9 * (0.8 * (1 - np.exp(-tau / 1e-9)) + 0.2 * (1 - np.exp(-tau / constant))))
    return time, far, line


def test_step_response_from_the_line_crossing():
    time, far, line = step_run()
    step = link_tb.step_response(time, far, line, 1.8)
    assert step.baseline == pytest.approx(-0.3)
    assert step.final == pytest.approx(0.9, abs=1e-3)
    # the line crosses vdd/2 at 1.05 ns and the far end starts 5.5 ns later
    assert np.interp(5.5e-9, step.tau, step.volts) == pytest.approx(0.0, abs=1e-6)
    expected = 0.9 * (0.8 * (1 - math.exp(-1)) + 0.2 * (1 - math.exp(-1 / 6)))
    assert np.interp(6.5e-9, step.tau, step.volts) == pytest.approx(expected, abs=1e-3)


def test_step_response_refuses_bad_runs():
    time, far, line = step_run()
    with pytest.raises(ValueError):
        link_tb.step_response(time, far, np.where(time < 20e-9, line, 0.0), 1.8)
    with pytest.raises(ValueError):
        link_tb.step_response(time, far, np.zeros_like(time), 1.8)
    with pytest.raises(ValueError):
        link_tb.step_response(time, np.full(time.size, -0.3), line, 1.8)
    _, drifting, _ = step_run(drift=0.01)
    with pytest.raises(ValueError):
        link_tb.step_response(time, drifting, line, 1.8)
    _, creeping, _ = step_run(constant=200e-9)
    with pytest.raises(ValueError):
        link_tb.step_response(time, creeping + 0.02 * time / 1e-9, line, 1.8)


@pytest.mark.parametrize("slope", [0.52e-3, -0.52e-3])
def test_step_response_takes_the_still_runs_drift_out(slope):
    # the start drifts 13 mV in 25 ns, as at ff; the still run holds that drift alone
    time, far, line = step_run()
    drift = slope * time / 1e-9
    still = -0.3 + drift
    clean = link_tb.step_response(time, far, line, 1.8)
    corrected = link_tb.step_response(time, far + drift, line, 1.8, still=still)
    assert corrected.final == pytest.approx(clean.final, abs=1e-4)
    assert corrected.baseline == pytest.approx(-0.3 + slope * 1.05, abs=1e-4)
    assert np.allclose(np.interp(clean.tau, corrected.tau, corrected.volts), clean.volts, atol=1e-4)

    # without the still run the drift stays in the step: its tail is refused, or its
    # settled value moves with the drift
    try:
        carried = link_tb.step_response(time, far + drift, line, 1.8)
    except ValueError as error:
        assert "does not settle" in str(error)
    else:
        assert (carried.final - clean.final) * np.sign(slope) > 0.008


def test_step_response_refuses_a_still_run_of_another_length():
    time, far, line = step_run()
    with pytest.raises(ValueError):
        link_tb.step_response(time, far, line, 1.8, still=np.full(time.size - 1, -0.3))
    bad = np.full(time.size, -0.3)
    bad[10] = np.nan
    with pytest.raises(ValueError):
        link_tb.step_response(time, far, line, 1.8, still=bad)


def still_columns(time, far, **nodes):
    columns = {"far": far}
    columns.update({node: np.full(time.size, 0.0) for node in ("pre", "main", "post")})
    columns.update(txp=np.full(time.size, 1.36), txn=np.full(time.size, 0.44))
    columns.update(nodes)
    return columns


def test_still_figures_prints_the_drift_and_refuses_a_node_beyond_the_rails():
    time = np.arange(0, link_tb.STEP_START + link_tb.STEP_LENGTH + 10 * PS, 5 * PS)
    far = -0.3 + 0.52e-3 * time / 1e-9
    got, drift = link_tb.still_figures(time, still_columns(time, far), 1.8)
    assert np.array_equal(got, far)
    span = link_tb.STEP_LENGTH - link_tb.END_GUARD
    assert drift == pytest.approx(0.52e-3 * span / 1e-9, rel=1e-6)
    _, falling = link_tb.still_figures(time, still_columns(time, -far), 1.8)
    assert falling == pytest.approx(-drift, rel=1e-6)
    for node, level in (("txp", 1.9), ("main", -0.2)):
        columns = still_columns(time, far, **{node: np.full(time.size, level)})
        with pytest.raises(RuntimeError, match="beyond the rails"):
            link_tb.still_figures(time, columns, 1.8)
    short = time < 20e-9
    with pytest.raises(RuntimeError, match="span"):
        link_tb.still_figures(time[short], {k: v[short] for k, v in still_columns(time, far).items()}, 1.8)


def test_waveform_uses_the_fall_response_on_falling_edges():
    model = ideal_link()
    model.steps["main"] = {"rise": flat_step(1.0), "fall": np.linspace(0, -1, 201)}
    time, volts = link.waveform(model, [0, 0, 1, 1, 0, 0, 0, 0])
    # main falls at slot 4, 100 ps into the third clock period
    edge = 2 * 800 * PS + 100 * PS
    assert np.interp(edge + 100 * PS, time, volts) == pytest.approx(0.5 - 0.5, abs=0.01)
    assert np.interp(edge + 50 * PS, time, volts) == pytest.approx(0.5 - 0.25, abs=0.01)


def square(time, period, high, delay=0.0, edge=20 * PS):
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return 1.8 * (rise - fall)


def toggled_line(time, bits, offset):
    """A line that takes bits[n] in slot n, each edge at offset(n, rising, held) after
    the start of its clock period; every line stands at 0 before slot 0."""
    line = np.zeros_like(time)
    history = [0, 0] + list(bits)
    for n, (before, after) in enumerate(zip([0] + list(bits[:-1]), bits)):
        if before == after:
            continue
        at = (n // 2) * 800 * PS + offset(n, after == 1, history[n] == after)
        step = np.clip((time - at) / 20e-12 + 0.5, 0, 1)
        line += 1.8 * (step if after else -step)
    return line


def known_offset(n, rising, held):
    return (110 if n % 2 == 0 else 520) * PS + (0 if rising else 25 * PS) + (0 if held else 12 * PS)


def test_edge_offsets_by_slot_edge_and_history():
    time = np.arange(0, 40e-9, 1 * PS)
    clk = square(time, 800 * PS, 400 * PS, delay=-10 * PS)
    bits = prbs.prbs7(100)
    line = toggled_line(time, bits, known_offset)
    found = link_tb.edge_offsets(time, clk, {tap: line for tap in link.TAPS}, 1.8,
                                 windows=((2e-9, 39e-9),))
    for slot, edge, history in link.CLASSES:
        expected = known_offset(0 if slot == "even" else 1, edge == "rise", history == "held")
        assert abs(found["main"][(slot, edge, history)] - expected) < 1 * PS, (slot, edge, history)


def test_edge_offsets_fill_a_class_from_the_other_slot():
    time = np.arange(0, 40e-9, 1 * PS)
    clk = square(time, 800 * PS, 400 * PS, delay=-10 * PS)
    # even slots repeat 1 1 0 0 and odd slots 1 1 1 1 0 0 0 0 by clock period, which
    # never raises an odd slot from two zeros
    bits = []
    for k in range(48):
        bits += [int(k % 4 < 2), int(k % 8 < 4)]
    line = toggled_line(time, bits, known_offset)
    found = link_tb.edge_offsets(time, clk, {"main": line}, 1.8, windows=((2e-9, 39e-9),))
    assert found["main"][("odd", "rise", "changed")] == pytest.approx(
        known_offset(1, True, False), abs=1 * PS)


def test_edge_offsets_refuse_missing_edges_and_spread():
    time = np.arange(0, 16e-9, 1 * PS)
    clk = square(time, 800 * PS, 400 * PS)
    line = square(time, 800 * PS, 400 * PS, delay=100 * PS)
    with pytest.raises(ValueError):
        link_tb.edge_offsets(time, clk, {"main": line}, 1.8)
    bits = prbs.prbs7(40)
    wobbly = toggled_line(time, bits, lambda n, rising, held: known_offset(n, rising, held)
                          + (15 * PS if n % 4 == 0 else 0))
    with pytest.raises(ValueError):
        link_tb.edge_offsets(time, clk, {"main": wobbly}, 1.8, windows=((2e-9, 15e-9),))


def test_timing_figures_known_answer():
    timing = offsets(even_rise=100 * PS, even_fall=110 * PS, odd_rise=480 * PS, odd_fall=490 * PS,
                     changed=12 * PS)
    timing["post"] = {key: value + 6 * PS for key, value in timing["post"].items()}
    figures = link_tb.timing_figures(timing)
    assert figures["even_slot_ui"] == pytest.approx(0.95)
    assert figures["tap_skew_ps"] == pytest.approx(6.0)
    assert figures["changed_input_ps"] == pytest.approx(12.0)


def test_prbs_eye_sequence_is_the_lanes():
    bits = prbs.prbs7(prbs.PERIOD, 0x7F)
    assert bits == prbs.prbs7(prbs.PERIOD)


def test_step_response_refuses_a_drifting_start():
    time = np.arange(0, 12e-9, 2 * PS)
    line = np.clip((time - 1e-9) / 100e-12, 0, 1) * 1.8
    far = -0.3 + 0.01 * time / 1e-9 + 0.9 * np.clip((time - 6.05e-9) / 1e-9, 0, 1)
    with pytest.raises(ValueError):
        link_tb.step_response(time, far, line, 1.8)
