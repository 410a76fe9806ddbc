import re

import numpy as np
import pytest

from bench import final_mux_tb as fm
from bench import kit

VDD = 1.8
LEVEL = VDD / 2
PERIOD = fm.PERIOD
EDGE = 30e-12
STEP = 1e-12
CLOCK_DELAY = 60e-12
MUX_DELAY = 140e-12


def ramps(time, edges, first):
    """Waveform from first (0 or 1) that toggles at each edge time, with linear edges of EDGE
    centred on them, so that it crosses vdd/2 exactly there."""
    corners, volts = [time[0]], [first * VDD]
    value = first
    for edge in [e for e in edges if time[0] + EDGE < e < time[-1] - EDGE]:
        corners += [edge - EDGE / 2, edge + EDGE / 2]
        volts += [value * VDD, (1 - value) * VDD]
        value = 1 - value
    corners.append(time[-1])
    volts.append(value * VDD)
    return np.interp(time, corners, volts)


def record(periods, duty=0.5):
    time = np.arange(0.0, periods * PERIOD, STEP)
    rises = CLOCK_DELAY + PERIOD * np.arange(periods)
    clk_edges = np.sort(np.concatenate([rises, rises + duty * PERIOD]))
    clk = ramps(time, clk_edges, 0)
    clkb = ramps(time, clk_edges, 1)
    return time, rises, clk, clkb


def mux_output(time, rises, shares, even_bits):
    """y with the even bit of period k from MUX_DELAY after clk rises for shares[k] of the
    period, at the value even_bits[k], and the odd bit at the other value after it."""
    level, edges = None, []
    first = None
    for rise, share, even in zip(rises, shares, even_bits):
        for start, value in ((rise + MUX_DELAY, even), (rise + MUX_DELAY + share * PERIOD, 1 - even)):
            if level is None:
                first = 1 - value
                level = first
            if value != level:
                edges.append(start)
                level = value
    return ramps(time, edges, first)


def share(time, y, clk, even_high, start=2 * PERIOD, periods=6):
    return fm.even_bit_share(time, y, clk, LEVEL, start, periods, even_high)


# even bit share on known waveforms

@pytest.mark.parametrize("even_high", [True, False])
@pytest.mark.parametrize("value", [0.46, 0.537])
def test_even_bit_share_known_answer(value, even_high):
    time, rises, clk, _ = record(10)
    y = mux_output(time, rises, [value] * 10, [int(even_high)] * 10)
    assert share(time, y, clk, even_high) == pytest.approx(100 * value, abs=0.01)


def test_period_comes_from_the_clk_pin():
    time = np.arange(0.0, 10 * 810e-12, STEP)
    rises = CLOCK_DELAY + 810e-12 * np.arange(10)
    clk = ramps(time, np.sort(np.concatenate([rises, rises + 405e-12])), 0)
    y = mux_output(time, rises, [0.46 * 810 / 800] * 10, [1] * 10)
    assert share(time, y, clk, True) == pytest.approx(46.0, abs=0.01)


def test_swapped_clocks_give_the_odd_bit():
    time, rises, clk, clkb = record(10)
    y = mux_output(time, rises, [0.46] * 10, [1] * 10)
    assert share(time, y, clkb, False) == pytest.approx(54.0, abs=0.01)
    with pytest.raises(ValueError, match="falls after clk rises"):
        share(time, y, clkb, True)


def test_inverted_output_fails_at_the_even_bits_polarity():
    time, rises, clk, _ = record(10)
    y = mux_output(time, rises, [0.46] * 10, [1] * 10)
    with pytest.raises(ValueError, match="falls after clk rises"):
        share(time, VDD - y, clk, True)
    # the even bit is still the one after clk rises, now low
    assert share(time, VDD - y, clk, False) == pytest.approx(46.0, abs=0.01)


def test_share_averages_over_the_window_only():
    time, rises, clk, _ = record(12)
    shares = [0.3, 0.3, 0.44, 0.46, 0.48, 0.50, 0.42, 0.46, 0.7, 0.7, 0.7, 0.7]
    y = mux_output(time, rises, shares, [1] * 12)
    assert share(time, y, clk, True, start=2 * PERIOD, periods=6) == pytest.approx(46.0, abs=0.01)


def test_share_fails_on_garbled_input():
    time, rises, clk, _ = record(10)
    y = mux_output(time, rises, [0.46] * 10, [1] * 10)
    with pytest.raises(ValueError, match="0 times"):
        share(time, np.full(time.size, 0.1), clk, True)
    with pytest.raises(ValueError, match="clk rises"):
        share(time, y, np.full(time.size, 1.7), True)
    with pytest.raises(ValueError, match="clk rises"):
        share(time, y, clk, True, periods=9)
    with pytest.raises(ValueError):
        share(time, y, clk, True, periods=0)
    with pytest.raises(ValueError):
        share(time, y[:-1], clk, True)
    with pytest.raises(ValueError):
        share(time[::-1], y, clk, True)
    for wave in ("y", "clk"):
        broken = {"y": y.copy(), "clk": clk.copy()}
        broken[wave][5000] = np.nan
        with pytest.raises(ValueError):
            share(time, broken["y"], broken["clk"], True)

    # a glitch through vdd/2 inside a period
    glitch = y.copy()
    at = np.searchsorted(time, rises[4] + 600e-12)
    glitch[at:at + 20] = VDD
    with pytest.raises(ValueError, match="4 times"):
        share(time, glitch, clk, True)


# both polarities on the bench's timeline

def bench_record(high, low):
    periods = int(np.ceil(fm.STOP_PERIODS))
    time, rises, clk, clkb = record(periods)
    time = time[time <= fm.STOP_PERIODS * PERIOD]
    clk, clkb = clk[:time.size], clkb[:time.size]
    even = [1 if k <= fm.SWAP else 0 for k in range(periods)]
    shares = [high if k < fm.SWAP else low for k in range(periods)]
    y = mux_output(time, rises, shares, even)
    return time, {"clk": clk, "clkb": clkb, "y": y, "yt": y, "yc": VDD - y}


@pytest.mark.parametrize("high, low", [(0.46, 0.52), (0.52, 0.46)])
def test_both_polarities_in_both_orders(high, low):
    time, waves = bench_record(high, low)
    figures = fm.balance_figures(time, waves, VDD)
    assert figures["even_bit_high_pct"] == pytest.approx(100 * high, abs=0.01)
    assert figures["even_bit_low_pct"] == pytest.approx(100 * low, abs=0.01)
    assert figures["clk_duty_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["clkb_duty_pct"] == pytest.approx(50.0, abs=0.01)

    figures.update(clk_source_duty_pct=50.8, clkb_source_duty_pct=50.9, duty_passes=2)
    lines = fm.report(figures, 6.0)
    printed = [float(m.group(1)) for m in map(re.compile(r"^even_bit_pct = (\S+)$").match, lines) if m]
    assert printed == pytest.approx([100 * high, 100 * low], abs=1e-3)
    named = kit.figures("\n".join(lines))
    assert named["even_bit_high_pct"] == pytest.approx(100 * high, abs=1e-3)
    assert named["even_bit_low_pct"] == pytest.approx(100 * low, abs=1e-3)
    assert named["duty_passes"] == 2


def test_figures_fail_without_the_swap_or_with_a_stuck_load():
    time, waves = bench_record(0.47, 0.47)
    held = dict(waves, y=mux_output(time, CLOCK_DELAY + PERIOD * np.arange(30), [0.47] * 30,
                                    [1] * 30))
    with pytest.raises(ValueError, match="rises after clk rises"):
        fm.balance_figures(time, held, VDD)
    with pytest.raises(ValueError, match="yc swings"):
        fm.balance_figures(time, dict(waves, yc=np.full(time.size, 0.9)), VDD)


# source duty correction

def plant(offsets, calls):
    def pin_duties(sources):
        calls.append(dict(sources))
        return {name: sources[name] + offsets[name] for name in sources}
    return pin_duties


def test_duty_correction_on_a_linear_plant():
    calls = []
    sources, pins, used = fm.correct_duties(plant({"clk": -0.0084, "clkb": -0.0063}, calls))
    assert used == 2 and len(calls) == 2
    assert calls[0] == {"clk": 0.5, "clkb": 0.5}
    assert sources["clk"] == pytest.approx(0.5084) and sources["clkb"] == pytest.approx(0.5063)
    assert pins["clk"] == pytest.approx(0.5) and pins["clkb"] == pytest.approx(0.5)


def test_duty_correction_secant_on_a_curved_plant():
    calls = []

    def pin_duties(sources):
        calls.append(sources)
        return {name: 0.49 + 0.7 * (d - 0.5) + 8 * (d - 0.5) ** 2 for name, d in sources.items()}

    sources, pins, used = fm.correct_duties(pin_duties)
    assert 2 < used <= fm.PASSES
    assert abs(pins["clk"] - 0.5) <= fm.PASS_TOLERANCE
    assert 0.49 + 0.7 * (sources["clk"] - 0.5) + 8 * (sources["clk"] - 0.5) ** 2 == pytest.approx(
        pins["clk"])


def test_duty_correction_fails_within_its_count():
    calls = []
    with pytest.raises(ValueError, match="after 1 passes"):
        fm.correct_duties(plant({"clk": -0.0084, "clkb": 0.0}, calls), passes=1)
    assert len(calls) == 1

    # one pin that does not follow its source
    def stuck(sources):
        return {"clk": sources["clk"] - 0.0084, "clkb": 0.49}
    with pytest.raises(ValueError, match="stayed at 49.000%"):
        fm.correct_duties(stuck)

    # a pin whose offset needs a source beyond the range
    with pytest.raises(ValueError, match="outside"):
        fm.correct_duties(plant({"clk": -0.15, "clkb": 0.0}, []))


# deck

def test_deck_parts_and_sources():
    duties = {"clk": 0.508, "clkb": 0.507}
    text = fm.deck([".include header.spice", ".include cells.spice"], VDD, duties, 4e-9)
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert "xdut a b clk clkb y vdd 0 final_mux" in lines
    assert f".include {kit.ROOT}/spice/tap_split.spice" in lines
    assert "set num_threads=1" in lines and kit.TRAN_OPTIONS in lines
    tran = next(line for line in lines if line.startswith(".tran")).split()
    assert float(tran[2]) == pytest.approx(4e-9) and float(tran[4]) <= 5e-12

    # bench drivers and loads: two kit devices per bench inverter
    drivers = [line.split() for line in lines if line.endswith(("wn=5", "wn=0.64"))]
    assert sorted(words[0] for words in drivers) == ["xdrv_a", "xdrv_b", "xdrv_clk", "xdrv_clkb"]
    devices = 2 * len(drivers) + sum(
        1 for name in ("final_mux", "tap_split")
        for line in kit.logical_lines(kit.ROOT / "spice" / f"{name}.spice")
        if "sky130_fd_pr__" in line)
    assert devices == 38
    for net, cap in (("clk", "15f"), ("clkb", "15f"), ("a", "3f"), ("b", "3f"), ("y", "15f"),
                     ("yt", "100f"), ("yc", "100f")):
        assert f"cw_{net} {net} 0 {cap}" in lines

    # clk_in low and clkb_in high, each for its own share of the period
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    clk = re.search(r"pulse\(([^)]*)\)", sources["vclk_in"]).group(1).split()
    clkb = re.search(r"pulse\(([^)]*)\)", sources["vclkb_in"]).group(1).split()
    assert [float(v) for v in clk[:2]] == [VDD, 0] and [float(v) for v in clkb[:2]] == [0, VDD]
    assert float(clk[5]) + float(clk[3]) == pytest.approx(0.508 * PERIOD)
    assert float(clkb[5]) + float(clkb[3]) == pytest.approx(0.493 * PERIOD)
    assert float(clk[3]) == float(clk[4]) == float(clkb[3]) == float(clkb[4]) > 0


def test_data_swaps_while_each_input_is_deselected():
    duties = {"clk": 0.508, "clkb": 0.507}
    a, b = fm.data_sources(VDD, duties)
    a_times = [float(v) for v in re.search(r"pwl\(([^)]*)\)", a).group(1).split()[0::2]]
    b_times = [float(v) for v in re.search(r"pwl\(([^)]*)\)", b).group(1).split()[0::2]]
    a_mid = (a_times[1] + a_times[2]) / 2 / PERIOD - fm.SWAP
    b_mid = (b_times[1] + b_times[2]) / 2 / PERIOD - fm.SWAP
    assert a_mid == pytest.approx(0.508 + 0.25)
    assert b_mid == pytest.approx(1.25)
    assert fm.SETTLE + fm.WINDOW <= fm.SWAP and fm.SWAP + 2 < fm.LOW_START
    assert a.split("pwl(")[1].startswith("0 0 ") and b.split("pwl(")[1].startswith(f"0 {VDD} ")


# one transient of the schematic at tt

def test_schematic_at_tt(tmp_path):
    model_lines, vdd = kit.model_lines(["final_mux"], "tt")
    figures = fm.run(tmp_path, model_lines, vdd)
    assert 1 <= figures["duty_passes"] <= fm.PASSES
    for pin in fm.PINS:
        assert abs(figures[f"{pin}_duty_pct"] - 50) <= 100 * fm.DUTY_TOLERANCE
        # the drivers rise slower than they fall, so the sources run above 50%
        assert 50 < figures[f"{pin}_source_duty_pct"] < 52
    assert 40 < figures["even_bit_high_pct"] < 60 and 40 < figures["even_bit_low_pct"] < 60
