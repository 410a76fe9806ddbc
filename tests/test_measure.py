import math
from pathlib import Path

import numpy as np
import pytest

from bench import measure, prbs

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "test_measure"

UI = 400e-12
PS = 1e-12
HIGH, LOW = 0.25, -0.15
RISE, FALL = 100 * PS, 40 * PS
OFFSET = 40
LEAD = 10
COUNT = 310
START = 2 * UI + 3.1 * PS
WINDOW = (START, START + 260 * UI)
SENT = prbs.prbs7(prbs.PERIOD)

# zero crossings after the bit boundary: rising at 0.375 of the rise, falling at 0.625 of the fall
OPEN_WIDTH = (UI + 0.625 * FALL - 0.375 * RISE) / UI


def stream():
    return [SENT[(n - LEAD + OFFSET) % prbs.PERIOD] for n in range(COUNT)]


def nrz(bits, levels=None, jitter=0.0, delay=-LEAD * UI, rise=RISE, fall=FALL):
    """Breakpoints of NRZ with linear edges; transition i moves by +J, -J, 0 for i mod 3."""
    if levels is None:
        levels = [HIGH if bit else LOW for bit in bits]
    times, values = [delay], [levels[0]]
    transition = 0
    for n in range(1, len(bits)):
        if levels[n] == levels[n - 1]:
            continue
        shift = (jitter, -jitter, 0.0)[transition % 3] if bits[n] != bits[n - 1] else 0.0
        transition += bits[n] != bits[n - 1]
        edge = delay + n * UI + shift
        times += [edge, edge + (rise if levels[n] > levels[n - 1] else fall)]
        values += [levels[n - 1], levels[n]]
    times.append(delay + len(bits) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def low_pass(time, values, tau, step=PS):
    fine = np.arange(time[0], time[-1], step)
    x = np.interp(fine, time, values)
    y = np.empty_like(x)
    y[0] = x[0]
    alpha = 1 - math.exp(-step / tau)
    for k in range(1, x.size):
        y[k] = y[k - 1] + alpha * (x[k] - y[k - 1])
    return fine, y


def expected_rotation(eye, delay=0.0):
    first_bit = math.floor((eye.sample_time - delay) / UI + 1e-9)
    return (first_bit + OFFSET - 1) % prbs.PERIOD


# prbs7 and word packing

def test_prbs7_known_answer():
    bits = prbs.prbs7(2 * prbs.PERIOD)
    assert bits[:20] == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0]
    assert bits[prbs.PERIOD:] == bits[:prbs.PERIOD]
    assert sum(bits[:prbs.PERIOD]) == 64
    assert max(len(run) for run in "".join(map(str, bits)).split("0")) == 7
    windows = {tuple(bits[k:k + 7]) for k in range(prbs.PERIOD)}
    assert len(windows) == prbs.PERIOD


def test_prbs7_seed():
    assert prbs.prbs7(prbs.PERIOD, seed=0x01) != prbs.prbs7(prbs.PERIOD)
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0x80)


def test_words16_bit_order():
    bits = [0] * 32
    bits[0] = 1
    bits[17] = 1
    bits[31] = 1
    assert prbs.words16(bits) == [0x0001, 0x8002]
    words = prbs.words16(prbs.prbs7(16 * 127))
    serial = [bit for k in range(len(words)) for bit in
              [(words[k] >> i) & 1 for i in range(16)]]
    assert serial == prbs.prbs7(16 * 127)
    assert prbs.word_bits([0x0004, 0x0000, 0xFFFF], 2) == [1, 0, 1]
    with pytest.raises(ValueError):
        prbs.words16([1] * 15)
    with pytest.raises(ValueError):
        prbs.words16([2] + [0] * 15)


def test_pwl_source():
    text = prbs.pwl([0, 1, 1, 0, 1], period=6.4e-9, delay=1e-9, rise=50e-12, vdd=1.8)
    assert text.startswith("pwl(") and text.endswith(")")
    numbers = [float(word) for word in text.replace("pwl(", " ").replace(")", " ")
               .replace("+", " ").split()]
    times, volts = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0)
    edges = [1e-9 + k * 6.4e-9 for k in (1, 3, 4)]
    assert np.allclose(times[1:], [edges[0], edges[0] + 50e-12, edges[1], edges[1] + 50e-12,
                                   edges[2], edges[2] + 50e-12], rtol=0, atol=1e-15)
    settled = [np.interp(1e-9 + k * 6.4e-9 + 3e-9, times, volts) for k in range(5)]
    assert settled == pytest.approx([0, 1.8, 1.8, 0, 1.8])
    assert np.interp(edges[0] + 25e-12, times, volts) == pytest.approx(0.9)
    with pytest.raises(ValueError):
        prbs.pwl([0, 1], period=1e-9, delay=0, rise=1e-9, vdd=1.8)
    with pytest.raises(ValueError):
        prbs.pwl([0, 2], period=1e-9, delay=0, rise=1e-11, vdd=1.8)


# eye on known signals

def test_eye_linear_edges():
    time, diff = nrz(stream())
    eye = measure.measure_eye(time, diff, UI, WINDOW, SENT)
    assert eye.errors == 0
    assert eye.bits == 258
    assert eye.height_mv == pytest.approx(400.0, abs=1e-6)
    assert eye.width_ui == pytest.approx(OPEN_WIDTH, abs=1e-6)
    assert eye.rotation == expected_rotation(eye)

    # flat region is 100 to 400 ps after a boundary, so the tie-break lands near 250 ps
    after_boundary = (eye.sample_time % UI) / PS
    assert 100 <= after_boundary <= 400
    assert after_boundary == pytest.approx(250, abs=UI / 64 / PS)

    # open span starts at the rising crossing and ends at the falling one
    assert (START / UI + eye.left_ui) % 1 * UI / PS == pytest.approx(37.5, abs=1e-3)
    assert (START / UI + eye.right_ui) % 1 * UI / PS == pytest.approx(25.0, abs=1e-3)


def test_eye_swapped_edges_differ():
    time, diff = nrz(stream(), rise=FALL, fall=RISE)
    eye = measure.measure_eye(time, diff, UI, WINDOW, SENT)
    assert eye.width_ui == pytest.approx((UI + 0.375 * FALL - 0.625 * RISE) / UI, abs=1e-6)
    assert eye.width_ui == pytest.approx(0.88125, abs=1e-6)


def test_crossing_skew_known_answer():
    # rising crossings 37.5 ps and falling 25 ps after their boundaries
    time, diff = nrz(stream())
    skew, rising, falling = measure.crossing_skew(time, diff, UI, WINDOW)
    assert skew / PS == pytest.approx(12.5, abs=1e-6)
    assert rising > 50 and falling > 50


def test_crossing_skew_swapped_edges_and_inversion():
    # rising at 15 ps, falling at 62.5 ps
    time, diff = nrz(stream(), rise=FALL, fall=RISE)
    skew, _, _ = measure.crossing_skew(time, diff, UI, WINDOW)
    assert skew / PS == pytest.approx(-47.5, abs=1e-6)

    time, diff = nrz(stream())
    inverted, _, _ = measure.crossing_skew(time, -diff, UI, WINDOW)
    assert inverted / PS == pytest.approx(-12.5, abs=1e-6)


def test_crossing_skew_independent_of_delay():
    time, diff = nrz(stream())
    skew, _, _ = measure.crossing_skew(time + 0.47 * UI, diff, UI,
                                       (WINDOW[0] + UI, WINDOW[1]))
    assert skew / PS == pytest.approx(12.5, abs=1e-6)


def test_crossing_skew_rejects_bad_input():
    time, diff = nrz(stream())
    with pytest.raises(ValueError):
        measure.crossing_skew(time, np.full_like(diff, 0.2), UI, WINDOW)
    with pytest.raises(ValueError):
        measure.crossing_skew(time, diff, UI, (WINDOW[0], WINDOW[0] + 2 * UI))
    bad = diff.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        measure.crossing_skew(time, bad, UI, WINDOW)
    with pytest.raises(ValueError):
        measure.crossing_skew(time, diff[:-1], UI, WINDOW)


# pads' common mode

def pads(skew, step=0.5 * PS, edge=40 * PS):
    """Complementary pads of 0.9 V swing about 0.9 V, the n pad's edges late by skew."""
    time = np.arange(0, 4e-9, step)
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1]
    p = np.zeros_like(time)
    n = np.zeros_like(time)
    for k in range(1, len(bits)):
        direction = bits[k] - bits[k - 1]
        p += direction * np.clip((time - k * UI) / edge, 0, 1)
        n -= direction * np.clip((time - k * UI - skew) / edge, 0, 1)
    return time, 0.45 + 0.9 * (p + bits[0]), 1.35 - 0.9 * (bits[0] - n)


def test_common_mode_known_answer():
    # half an edge apart, each edge leaves a quarter of the swing in common mode
    time, vp, vn = pads(20 * PS)
    assert measure.common_mode_pp(time, vp, vn, (0.2e-9, 3.8e-9)) == pytest.approx(0.45, abs=1e-3)
    time, vp, vn = pads(0.0)
    assert measure.common_mode_pp(time, vp, vn, (0.2e-9, 3.8e-9)) == pytest.approx(0.0, abs=1e-9)
    time, vp, vn = pads(-10 * PS)
    assert measure.common_mode_pp(time, vp, vn, (0.2e-9, 3.8e-9)) == pytest.approx(0.225, abs=1e-3)


def test_common_mode_rejects_bad_input():
    time, vp, vn = pads(20 * PS)
    with pytest.raises(ValueError):
        measure.common_mode_pp(time, vp, vn[:-1], (0.2e-9, 3.8e-9))
    with pytest.raises(ValueError):
        measure.common_mode_pp(time, vp, vn, (0.2e-9, 5e-9))
    bad = vn.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        measure.common_mode_pp(time, vp, bad, (0.2e-9, 3.8e-9))


# step cuts

def test_step_cuts_known_answer():
    # 10 ps steps cut to 1 ps at 0.5 ns and to 2 ps 119 steps later
    steps = np.full(200, 10 * PS)
    steps[50], steps[120] = 1 * PS, 2 * PS
    time = np.concatenate([[0.0], np.cumsum(steps)])
    cuts = measure.step_cuts(time)
    assert cuts == pytest.approx([0.5e-9, 1.2e-9 - 9 * PS])
    # a step half as long is no cut at 0.3, and is one at 0.6
    steps[120] = 5 * PS
    time = np.concatenate([[0.0], np.cumsum(steps)])
    assert measure.step_cuts(time).size == 1
    assert measure.step_cuts(time, 0.6).size == 2
    # steps that only grow hold no cut
    assert measure.step_cuts(np.cumsum(np.linspace(1, 2, 50)) * PS).size == 0


def test_step_cuts_reject_bad_input():
    with pytest.raises(ValueError):
        measure.step_cuts([0.0, 1e-12])
    with pytest.raises(ValueError):
        measure.step_cuts([0.0, 2e-12, 1e-12, 3e-12])
    with pytest.raises(ValueError):
        measure.step_cuts([0.0, 1e-12, np.nan, 3e-12])
    with pytest.raises(ValueError):
        measure.step_cuts([0.0, 1e-12, 2e-12], ratio=1.5)


def test_busiest_phase_known_answer():
    edges = np.arange(20) * 400 * PS
    # nine of ten times 100 to 130 ps after an edge, one 300 ps after
    times = np.concatenate([edges[1:10] + 100 * PS + np.arange(9) * 3 * PS, [edges[12] + 300 * PS]])
    start, share = measure.busiest_phase(times, edges, 400 * PS, 50 * PS)
    assert share == pytest.approx(0.9)
    # the first window start that holds 100 to 124 ps
    assert start == pytest.approx(75 * PS, abs=1 * PS)
    # the same times 100 ps later move the window by 100 ps, not by its sign
    later, _ = measure.busiest_phase(times + 100 * PS, edges, 400 * PS, 50 * PS)
    assert later - start == pytest.approx(100 * PS, abs=6 * PS)
    # times spread evenly fill a window in proportion to its width
    even = edges[0] + np.arange(0, 8000) * 1 * PS
    _, share = measure.busiest_phase(even, edges, 400 * PS, 100 * PS)
    assert share == pytest.approx(0.25, abs=0.01)
    # times before the first edge are not counted, in either order of the edges
    start, share = measure.busiest_phase(np.concatenate([[-1e-9], times]), edges[::-1],
                                         400 * PS, 50 * PS)
    assert share == pytest.approx(0.9)


def test_busiest_phase_rejects_bad_input():
    edges = np.arange(5) * 400 * PS
    with pytest.raises(ValueError):
        measure.busiest_phase([1e-10], [], 400 * PS, 50 * PS)
    with pytest.raises(ValueError):
        measure.busiest_phase([-1e-10], edges, 400 * PS, 50 * PS)
    with pytest.raises(ValueError):
        measure.busiest_phase([1e-10], edges, 400 * PS, 500 * PS)
    with pytest.raises(ValueError):
        measure.busiest_phase([np.nan], edges, 400 * PS, 50 * PS)


# pad capacitance

def pad_sweep(resistance=50.0, capacitance=1.1e-12, points=40):
    f = np.logspace(7, math.log10(1.25e9), points)
    return f, 1 / (1 / resistance + 2j * np.pi * f * capacitance)


def test_pad_capacitance_known_answer():
    f, z = pad_sweep()
    assert measure.pad_capacitance(f, z, 1.25e9) == pytest.approx(1.1e-12, rel=1e-6)
    assert measure.pad_capacitance(f, z, 0.9e9) == pytest.approx(1.1e-12, rel=1e-6)
    f, z = pad_sweep(resistance=45.0, capacitance=2.2e-12)
    assert measure.pad_capacitance(f, z, 1.25e9) == pytest.approx(2.2e-12, rel=1e-6)


def test_pad_capacitance_refuses_an_inverted_pad_and_bad_input():
    f, z = pad_sweep()
    with pytest.raises(ValueError):
        measure.pad_capacitance(f, -z, 1.25e9)
    with pytest.raises(ValueError):
        measure.pad_capacitance(f, z, 2e9)
    with pytest.raises(ValueError):
        measure.pad_capacitance(f, z[:-1], 1.25e9)
    bad = z.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        measure.pad_capacitance(f, bad, 1.25e9)
    with pytest.raises(ValueError):
        measure.pad_capacitance(f[::-1], z, 1.25e9)


def test_eye_delay_wraps_phase():
    time, diff = nrz(stream())
    base = measure.measure_eye(time, diff, UI, WINDOW, SENT)
    delay = (7 + 26 / 64) * UI
    eye = measure.measure_eye(time + delay, diff, UI, WINDOW, SENT)
    assert eye.errors == 0
    assert eye.height_mv == pytest.approx(base.height_mv, abs=1e-6)
    assert eye.width_ui == pytest.approx(base.width_ui, abs=1e-6)
    assert eye.phase_ui == pytest.approx((base.phase_ui + 26 / 64) % 1, abs=1e-9)
    assert eye.rotation == expected_rotation(eye, delay)
    assert eye.rotation == (base.rotation - math.floor(base.phase_ui + 7 + 26 / 64)) % 127


def test_eye_channel_copy_with_delay():
    time, diff = low_pass(*nrz(stream()), tau=150 * PS)
    base = measure.measure_eye(time, diff, UI, WINDOW, SENT)
    assert base.errors == 0
    assert 100 < base.height_mv < 350
    assert 0.5 < base.width_ui < OPEN_WIDTH

    delay = 5.25 * UI
    eye = measure.measure_eye(time + delay, diff, UI, WINDOW, SENT)
    assert eye.errors == 0
    assert eye.height_mv == pytest.approx(base.height_mv, abs=1e-3)
    assert eye.width_ui == pytest.approx(base.width_ui, abs=1e-6)
    assert eye.phase_ui == pytest.approx((base.phase_ui + 0.25) % 1, abs=1e-9)
    assert eye.rotation == (base.rotation - math.floor(base.phase_ui + 5.25)) % 127


def test_eye_jitter_narrows_width():
    jitter = 20 * PS
    time, diff = nrz(stream(), jitter=jitter)
    eye = measure.measure_eye(time, diff, UI, WINDOW, SENT)
    assert eye.errors == 0
    assert eye.height_mv == pytest.approx(400.0, abs=1e-6)
    assert eye.width_ui == pytest.approx(OPEN_WIDTH - 2 * jitter / UI, abs=1e-6)


def test_eye_inverted_gives_errors():
    time, diff = nrz(stream())
    eye = measure.measure_eye(time, -diff, UI, WINDOW, SENT)
    assert eye.errors >= 50
    assert eye.height_mv < 0
    assert eye.width_ui == 0


@pytest.mark.parametrize("weak_early", [True, False])
def test_eye_height_worst_in_either_order(weak_early):
    # weak bits sit between neighbours that keep them at or beyond their level at every phase
    bits = stream()
    span = range(LEAD + 8, LEAD + 256)
    ones = [n for n in span if bits[n - 1:n + 2] == [1, 1, 0]]
    zeros = [n for n in span if bits[n - 1:n + 2] == [1, 0, 1]]
    levels = [HIGH if bit else LOW for bit in bits]
    weak, other = (0, -1) if weak_early else (-1, 0)
    levels[ones[weak]], levels[ones[other]] = 0.10, 0.18
    levels[zeros[other]], levels[zeros[weak]] = -0.05, -0.10
    time, diff = nrz(bits, levels=levels)
    eye = measure.measure_eye(time, diff, UI, WINDOW, SENT)
    assert eye.errors == 0
    assert eye.height_mv == pytest.approx(150.0, abs=1e-6)
    assert eye.lowest_one == pytest.approx(0.10)
    assert eye.highest_zero == pytest.approx(-0.05)


def test_eye_single_error_with_positive_height():
    bits = stream()
    levels = [HIGH if bit else LOW for bit in bits]
    levels[next(n for n in range(LEAD + 100, COUNT) if bits[n - 1:n + 2] == [1, 0, 1])] = 0.02
    eye = measure.measure_eye(*nrz(bits, levels=levels), UI, WINDOW, SENT)
    assert eye.errors == 1
    assert eye.height_mv == pytest.approx(230.0, abs=1e-6)
    assert eye.width_ui == 0


def test_eye_rejects_bad_input():
    time, diff = nrz(stream())
    with pytest.raises(ValueError):
        measure.measure_eye(time, diff[:-1], UI, WINDOW, SENT)
    with pytest.raises(ValueError):
        measure.measure_eye(time, np.where(time > START, np.nan, diff), UI, WINDOW, SENT)
    with pytest.raises(ValueError):
        measure.measure_eye(time, diff, UI, (START, time[-1] + UI), SENT)
    with pytest.raises(ValueError):
        measure.measure_eye(time[::-1], diff, UI, WINDOW, SENT)
    with pytest.raises(ValueError):
        measure.measure_eye(time, diff, UI, WINDOW, [1] * 127)
    with pytest.raises(ValueError):
        measure.measure_eye(time, diff, UI, (START, START + 10 * UI), SENT)


def test_plot_eye_small_png():
    RUN.mkdir(parents=True, exist_ok=True)
    eye = measure.measure_eye(*nrz(stream(), jitter=20 * PS), UI, WINDOW, SENT)
    path = measure.plot_eye(eye, RUN / "eye.png", title="known-answer NRZ")
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 1000 < len(data) < 100_000


# energy

def test_energy_constant_current():
    time = np.linspace(0, 100e-9, 1001)
    currents = {"vdd": np.full(time.size, -10e-3), "vddck": np.full(time.size, -5e-3)}
    energy = measure.energy_pj_per_bit(time, currents, {"vdd": 1.8, "vddck": 1.8},
                                       (20e-9, 80e-9), 2.5e9)
    assert energy.supply_pj["vdd"] == pytest.approx(7.2)
    assert energy.supply_pj["vddck"] == pytest.approx(3.6)
    assert energy.total_pj == pytest.approx(10.8)
    assert energy.total_mw == pytest.approx(27.0)


def test_energy_uses_window_only():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where((time >= 20e-9) & (time <= 80e-9), -10e-3, -100e-3)
    energy = measure.energy_pj_per_bit(time, {"vdd": current}, {"vdd": 1.8},
                                       (20.5e-9, 79.5e-9), 2.5e9)
    assert energy.total_pj == pytest.approx(7.2)

    ramp = -20e-3 * (time - 20e-9) / 60e-9
    energy = measure.energy_pj_per_bit(time, {"vdd": ramp}, {"vdd": 1.8},
                                       (20e-9, 80e-9), 2.5e9)
    assert energy.total_pj == pytest.approx(7.2)


def test_energy_refuses_absorbing_supply():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, {"vdd": np.full(time.size, 10e-3)}, {"vdd": 1.8},
                                  (0, 100e-9), 2.5e9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, {"vdd": np.full(time.size, -10e-3)}, {"vdda": 1.8},
                                  (0, 100e-9), 2.5e9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, {"vdd": np.full(time.size, -10e-3)}, {"vdd": 1.8},
                                  (0, 200e-9), 2.5e9)


# wrdata reader

def write(name, text):
    RUN.mkdir(parents=True, exist_ok=True)
    path = RUN / name
    path.write_text(text)
    return path


def wrdata_text(times, *columns):
    return "".join("".join(f" {t:.8e}  {v:.8e} " for v in values) + "\n"
                   for t, *values in zip(times, *columns))


def test_read_wrdata():
    times = np.arange(5) * 1e-10
    path = write("good.txt", wrdata_text(times, [0.0, 0.1, 0.2, 0.3, 0.4],
                                         [1.8, 1.7, 1.6, 1.5, 1.4]))
    time, vectors = measure.read_wrdata(path, ["v(rxp)", "v(rxn)"], window=(0, 4e-10))
    assert time == pytest.approx(times)
    assert vectors["v(rxp)"] == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4])
    assert vectors["v(rxn)"] == pytest.approx([1.8, 1.7, 1.6, 1.5, 1.4])


def test_read_wrdata_rejects_bad_files():
    good = wrdata_text(np.arange(5) * 1e-10, [0.0] * 5)
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(RUN / "missing.txt", ["v(rxp)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(write("empty.txt", ""), ["v(rxp)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(write("garbled.txt", good + " 5.0e-10  nan-ish\n"), ["v(rxp)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(write("backwards.txt", good + " 3.0e-10  0.0\n"), ["v(rxp)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(write("short.txt", good), ["v(rxp)"], window=(0, 5e-10))
    with pytest.raises(ValueError):
        measure.read_wrdata(write("columns.txt", good), ["v(rxp)", "v(rxn)"])
    with pytest.raises(ValueError):
        skewed = " 0.0 0.0 0.0 0.0\n 1.0e-10 0.0 1.5e-10 0.0\n"
        measure.read_wrdata(write("skewed.txt", skewed), ["v(rxp)", "v(rxn)"])


def test_read_wrdata_drops_a_repeated_stop_time_only():
    times = list(np.arange(5) * 1e-10) + [4e-10]
    path = write("stop_twice.txt", wrdata_text(times, [0.0, 0.1, 0.2, 0.3, 0.4, 0.41]))
    time, vectors = measure.read_wrdata(path, ["v(rxp)"])
    assert time.size == 5 and vectors["v(rxp)"][-1] == pytest.approx(0.4)
    inside = [0.0, 1e-10, 1e-10, 2e-10, 3e-10]
    with pytest.raises(ValueError):
        measure.read_wrdata(write("repeat_inside.txt", wrdata_text(inside, [0.0] * 5)), ["v(rxp)"])


# clock duty at the final mux clock pins

def square(duty, period=800e-12, periods=12, edge=30e-12, vdd=1.8, delay=0.0):
    """A clock of the given duty at vdd/2 with linear edges, sampled on its corners."""
    points = []
    for k in range(periods):
        start = delay + k * period
        points += [(start, 0.0), (start + edge, vdd),
                   (start + duty * period, vdd), (start + duty * period + edge, 0.0)]
    corners, volts = np.array(points).T
    # one time axis for every duty; the crossing of vdd/2 sits half an edge after each
    # corner on both edges, so the duty at vdd/2 is exactly the one asked for
    time = np.arange(0.0, periods * period, 1e-12)
    return time, np.interp(time, corners, volts)


def test_clock_duties_known_answer():
    time, clk = square(0.46)
    _, clkb = square(0.52)
    duties, worst = measure.clock_duties(time, {"clk": clk, "clkb": clkb}, 0.9, 0.8e-9, 800e-12, 10)
    assert duties["clk"] == pytest.approx(0.46, abs=1e-6)
    assert duties["clkb"] == pytest.approx(0.52, abs=1e-6)
    assert worst == "clk"


def test_clock_duties_picks_the_worst_in_both_orders():
    time, low = square(0.485)
    _, high = square(0.53)
    for waves in ({"clk": low, "clkb": high}, {"clkb": high, "clk": low}):
        duties, worst = measure.clock_duties(time, waves, 0.9, 0.8e-9, 800e-12, 10)
        assert worst == "clkb" and duties["clkb"] == pytest.approx(0.53, abs=1e-6)
    for waves in ({"clk": high, "clkb": low}, {"clkb": low, "clk": high}):
        _, worst = measure.clock_duties(time, waves, 0.9, 0.8e-9, 800e-12, 10)
        assert worst == "clk"


def test_furthest_from_half_in_both_orders_and_below_half():
    assert measure.furthest_from_half({"clk": 0.49, "clkb": 0.52}) == "clkb"
    assert measure.furthest_from_half({"clkb": 0.52, "clk": 0.49}) == "clkb"
    assert measure.furthest_from_half({"clk": 0.47, "clkb": 0.52}) == "clk"
    assert measure.furthest_from_half({"clkb": 0.52, "clk": 0.47}) == "clk"
    for bad in ({}, {"clk": 49.0}, {"clk": -0.1}):
        with pytest.raises(ValueError):
            measure.furthest_from_half(bad)


def test_clock_duties_reads_the_high_phase_not_the_low():
    time, clk = square(0.40)
    inverted = 1.8 - clk
    duties, _ = measure.clock_duties(time, {"clk": clk, "clkb": inverted}, 0.9, 0.8e-9, 800e-12, 10)
    assert duties["clk"] == pytest.approx(0.40, abs=1e-6)
    assert duties["clkb"] == pytest.approx(0.60, abs=1e-6)


def test_clock_duties_fails_on_a_stopped_clock_or_a_bad_window():
    time, clk = square(0.5)
    held = np.full(time.size, 1.8)
    with pytest.raises(ValueError):
        measure.clock_duties(time, {"clk": clk, "clkb": held}, 0.9, 0.8e-9, 800e-12, 10)
    with pytest.raises(ValueError):
        measure.clock_duties(time, {"clk": clk}, 0.9, 0.8e-9, 800e-12, 40)
    with pytest.raises(ValueError):
        measure.clock_duties(time, {"clk": clk}, 0.9, 0.8e-9, 800e-12, 0)
    with pytest.raises(ValueError):
        measure.clock_duties(time, {}, 0.9, 0.8e-9, 800e-12, 10)
    with pytest.raises(ValueError):
        measure.clock_duties(time, {"clk": clk[:-1]}, 0.9, 0.8e-9, 800e-12, 10)
