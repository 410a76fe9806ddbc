import resource

import numpy as np
import pytest

from bench import clock_tb, kit, measure, prbs, sources, trim_dcc

BUILD = kit.ROOT / "build" / "clocks"
PERIOD = clock_tb.PERIOD


def square(duty, cycles=6, period=1e-9, edge=20e-12, step=1e-12):
    """A trapezoid clock of known duty at the half level, rising edges at 0.25 period."""
    time = np.arange(0, cycles * period, step) + step / 3
    phase = (time % period) / period
    ramp = edge / period
    wave = np.minimum((phase - 0.25) / ramp + 0.5, (0.25 + duty - phase) / ramp + 0.5)
    return time, np.clip(wave, 0, 1)


# measurement known answers

@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_duty_of_a_known_clock(duty):
    t, v = square(duty)
    rises = measure.crossings(t, v, 0.5, True)
    falls = measure.crossings(t, v, 0.5, False)
    assert rises.size == 6 and falls.size == 6
    assert np.allclose(np.diff(rises), 1e-9, atol=1e-13)
    assert np.allclose(clock_tb.duty_cycles(rises, falls), duty, atol=1e-4)


def test_swapped_edges_give_the_complement():
    t, v = square(0.4)
    rises = measure.crossings(t, v, 0.5, True)
    falls = measure.crossings(t, v, 0.5, False)
    assert np.allclose(clock_tb.duty_cycles(falls, rises), 0.6, atol=1e-4)


def test_duty_fails_on_a_lost_or_extra_edge():
    t, v = square(0.5)
    rises = measure.crossings(t, v, 0.5, True)
    falls = measure.crossings(t, v, 0.5, False)
    with pytest.raises(ValueError):
        clock_tb.duty_cycles(rises, np.delete(falls, 2))
    with pytest.raises(ValueError):
        clock_tb.duty_cycles(rises, np.sort(np.append(falls, rises[2] + 1e-10)))
    with pytest.raises(ValueError):
        clock_tb.duty_cycles(rises[:1], falls)


def test_crossings_fail_on_garbled_waveforms():
    t, v = square(0.5)
    with pytest.raises(ValueError):
        measure.crossings(t[::-1], v, 0.5, True)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        measure.crossings(t, bad, 0.5, True)
    with pytest.raises(ValueError):
        measure.crossings(t, v[:-1], 0.5, True)


def test_edge_delays_pick_the_latest_reference():
    delay, index = clock_tb.edge_delays([0, 1e-9, 2e-9], [0.3e-9, 2.1e-9])
    assert np.allclose(delay, [0.3e-9, 0.1e-9])
    assert list(index) == [0, 2]
    with pytest.raises(ValueError):
        clock_tb.edge_delays([1e-9], [0.5e-9])


def divided(reference_rises, delay, count):
    """Rises and falls of a clock that changes on every reference rise, a fixed delay later."""
    changes = np.asarray(reference_rises[:count]) + delay
    return changes[0::2], changes[1::2]


def test_divider_chain_accepts_a_clean_chain():
    ckr = np.arange(40) * PERIOD
    edges = {}
    reference = ckr
    for name, delay in [("ck625", 150e-12), ("ck312", 160e-12), ("ck156", 170e-12)]:
        edges[name] = divided(reference, delay, reference.size)
        reference = edges[name][0]
    spread = clock_tb.divider_chain(ckr, edges, 0)
    assert max(spread.values()) < 1e-15


def test_divider_chain_fails_on_a_lost_edge_or_drift():
    ckr = np.arange(40) * PERIOD
    rises, falls = divided(ckr, 150e-12, 40)
    with pytest.raises(ValueError):
        clock_tb.divider_chain(ckr, {"ck625": (rises, np.delete(falls, 5))}, 0)
    with pytest.raises(ValueError):
        clock_tb.divider_chain(ckr, {"ck625": (np.delete(rises, 5), np.delete(falls, 5))}, 0)
    late = falls.copy()
    late[3] += 60e-12
    spread = clock_tb.divider_chain(ckr, {"ck625": (rises, late)}, 0)
    assert spread["ck625"] == pytest.approx(60e-12, rel=1e-6)


def started(time, duty, period, delay, edge=20e-12):
    """A clock that is low until delay and then runs, first rising edge at delay + 0.25 period."""
    phase = ((time - delay) % period) / period
    wave = np.minimum((phase - 0.25) * period / edge + 0.5, (0.25 + duty - phase) * period / edge + 0.5)
    return np.where(time < delay, 0.0, np.clip(wave, 0, 1))


@pytest.mark.parametrize("lag", [0.7, 1.3])
def test_clock_figures_known_answer(lag):
    time = np.arange(0, 30 * PERIOD, 1e-12) + 0.3e-12
    ckr = started(time, 0.5, PERIOD, 0)
    clk = started(time, 0.45, PERIOD, lag * PERIOD)
    waves = {"time": time, "ckr": ckr, "clk": clk, "clkb": 1 - clk}
    for n, name in enumerate(clock_tb.DIVIDED):
        period = PERIOD * 2 ** (n + 1)
        waves[name] = started(time, 0.5, period, 0.25 * PERIOD + 0.1e-9 - 0.25 * period)
    figures = clock_tb.clock_figures(waves, 1.0, (10 * PERIOD, 29 * PERIOD))
    assert figures["duty_clk"] == pytest.approx(0.45, abs=1e-4)
    assert figures["duty_clkb"] == pytest.approx(0.55, abs=1e-4)
    assert figures["delay_ckr_clk"] == pytest.approx(lag * PERIOD, abs=0.5e-12)
    assert figures["delay_ckr_ck625"] == pytest.approx(0.1e-9, abs=0.5e-12)
    assert abs(figures["skew_rise"]) < 0.5e-12
    assert figures["period_ck625"] == pytest.approx(2 * PERIOD, rel=1e-6)


def test_trim_summary_finds_the_largest_step_either_way():
    codes = np.arange(128)
    duty = 30 + 0.3 * codes
    up = duty.copy()
    up[64:] += 0.5
    down = duty.copy()
    down[20:] -= 0.5
    s_up, s_down = trim_dcc.summary(up, codes), trim_dcc.summary(down, codes)
    assert s_up["step_max"] == pytest.approx(0.8) and s_up["step_max_code"] == 64
    assert s_down["step_max"] == pytest.approx(0.3) and s_down["step_min"] == pytest.approx(-0.2)
    assert trim_dcc.summary(duty, codes)["code_50"] == 67
    assert s_up["monotonic"] and not s_down["monotonic"]
    with pytest.raises(ValueError):
        trim_dcc.summary(duty[::-1], codes[::-1])


def test_trim_summary_leaves_out_stopped_codes():
    codes = np.arange(128)
    duty = 20 + 0.5 * codes
    duty[120:] = 100.0
    stopped = codes >= 120
    s = trim_dcc.summary(duty, codes, stopped)
    assert s["stopped"] == list(range(120, 128))
    assert s["step_max"] == pytest.approx(0.5) and s["monotonic"]
    assert s["high"] == 100.0 and s["code_50"] == 60
    with pytest.raises(ValueError):
        trim_dcc.summary(duty, codes, stopped[:-1])
    with pytest.raises(ValueError):
        trim_dcc.summary(duty, codes, np.ones(128, bool))
    with pytest.raises(ValueError):
        trim_dcc.summary(np.where(codes == 5, np.nan, duty), codes)


@pytest.mark.parametrize("bench, expected", [(40, 97), (60, 30)])
def test_search_span_follows_the_search_either_way(bench, expected):
    codes = np.arange(128)
    duty = bench - 19 + 0.3 * codes
    span = trim_dcc.search_span(duty, np.zeros(128, bool))
    assert span["balance"] == expected
    assert span["span"] == tuple(sorted((64, expected)))
    assert span["monotonic"] and span["running"]


def test_search_span_flags_a_fold_a_stop_and_no_balance():
    codes = np.arange(128)
    still = np.zeros(128, bool)
    falling = 80 - 0.3 * codes
    span = trim_dcc.search_span(falling, still)
    assert span["balance"] is None and span["span"] == (0, 64) and not span["monotonic"]
    folded = 30 + 0.3 * codes
    folded[65:68] -= 3
    assert not trim_dcc.search_span(folded, still)["monotonic"]
    stopped = still.copy()
    stopped[66] = True
    assert not trim_dcc.search_span(30 + 0.3 * codes, stopped)["running"]
    with pytest.raises(ValueError):
        trim_dcc.search_span(folded[:100], still[:100])


def walk_waves(duties, vdd=1.8, step=2e-12):
    """ckr and clk of a code walk whose clk takes each duty half a period after its code
    comes in, None for a clock that stands high; clk rises 0.3 period after ckr."""
    ends = trim_dcc.change_times(len(duties))
    time = np.arange(0, ends[-1] + 0.3e-9, step) + step / 3
    index = np.minimum(np.searchsorted(ends + PERIOD / 2, time), len(duties) - 1)
    start = trim_dcc.CLOCK_START
    ckr = started(time, 0.5, PERIOD, start - 0.25 * PERIOD)
    clk = np.empty_like(time)
    for i, duty in enumerate(duties):
        hold = index == i
        clk[hold] = 1.0 if duty is None else started(time[hold], duty, PERIOD, start + 0.05 * PERIOD)
    return {"time": time, "ckr": vdd * ckr, "clk": vdd * clk}


def test_window_figures_of_a_known_walk():
    waves = walk_waves([0.3, 0.52, None, 0.7])
    duty, stopped, delay = trim_dcc.window_figures(waves, 1.8, [0, 1, 2, 3])
    assert duty == pytest.approx([30, 52, 100, 70], abs=0.05)
    assert list(stopped) == [False, False, True, False]
    assert np.isnan(delay[2])
    assert delay[[0, 1, 3]] == pytest.approx(0.3 * PERIOD, abs=0.5e-12)
    with pytest.raises(ValueError):
        trim_dcc.window_figures(waves, 1.8, [0, 1, 2, 3, 4])


def test_trim_report_names_its_misses():
    codes = np.arange(128)
    still = np.zeros(128, bool)
    delay = np.full(128, 30e-12)
    good = 30 + 0.3 * codes
    assert trim_dcc.report("tt", 50, good, still, delay, 300)[1] == []
    lines, misses = trim_dcc.report("ss", 50, 20 + 0.5 * codes, still, delay, 300)
    assert any("largest step" in miss for miss in misses)
    lines, misses = trim_dcc.report("ff", 50, 40 + 0.15 * codes, still, delay, 300)
    assert any("range inside" in miss for miss in misses)
    assert any("no clean balance" in miss for miss in trim_dcc.report("tt", 40, 80 - 0.3 * codes,
                                                                      still, delay, 300)[1])


def test_code_sources_and_waves_fail_on_bad_input(tmp_path):
    with pytest.raises(ValueError):
        clock_tb.code_sources([(1e-9, 3)], 1.8)
    with pytest.raises(ValueError):
        clock_tb.code_sources([(0, 128)], 1.8)
    with pytest.raises(FileNotFoundError):
        clock_tb.read_waves(tmp_path / "none.txt", ["clk"])
    path = tmp_path / "waves.txt"
    path.write_text("time v(clk)\n" + "".join(f"{i}e-12 0.9\n" for i in range(20)))
    with pytest.raises(KeyError):
        clock_tb.read_waves(path, ["clkb"])


# decks on the lane's levels

def circuit_instances(text):
    """x lines of a deck's circuit; fails on a copied load, a subckt or an ideal element."""
    instances = []
    for line in text.split(".control")[0].splitlines():
        word = line.split()[0].lower() if line.split() else ""
        assert not word.startswith(".subckt") and "gate_load" not in line, line
        assert not word or word[0] not in "abcefghsw", f"a copied load or an ideal element: {line}"
        if word.startswith("x"):
            instances.append(word)
    return instances


def test_clock_deck_runs_the_lanes_levels_with_the_tree():
    text, c = clock_tb.deck("ss", 0.6, [(0, 63), (10e-9, 64)], 20e-9, signals=["clk", "xclocks.rst_div", "ck78"])
    includes = [line for line in text.splitlines() if line.startswith(".include") and "/spice/" in line
                and "sky130" not in line]
    assert includes[-len(kit.level_includes("clock_ffe", "tap_buffers", "tree16")):] \
        == kit.level_includes("clock_ffe", "tap_buffers", "tree16")
    for cell in kit.level_parts("tree16")[1] + kit.level_parts("clock_ffe")[1]:
        assert f"{kit.ROOT}/spice/{cell}.spice" in text
    assert circuit_instances(text) == ["xcore", "xtaps", "xtree"]
    assert "+ ck156 ck156b ck312 ck312b ck625 ck625b even odd vtree vss tree16" in text
    assert "vck ck_src 0 pulse(0 1.71 0 6e-11 6e-11 4.2000e-10 8e-10)" in text
    assert all(f"rd{bit} dsrc{bit} d{bit} 100" in text for bit in range(16))
    assert "wrdata waves.txt v(xcore.clk) v(xcore.xclocks.rst_div) v(ck78)" in text


def test_trim_deck_runs_the_lanes_levels_without_the_tree():
    text, c = trim_dcc.deck("tt", [63, 64, 65], 0.4)
    assert kit.level_includes("clock_ffe", "tap_buffers")[-1] in text and "tree16" not in text
    assert circuit_instances(text) == ["xcore", "xtaps"]
    assert "vck ck_src 0 pulse(0 1.8 0 6e-11 6e-11 2.6000e-10 8e-10)" in text
    assert "wrdata waves.txt v(xcore.ckr) v(xcore.clk) v(xcore.clkb)" in text
    with pytest.raises(ValueError):
        trim_dcc.deck("tt", [64], 0.8)


def spice_number(word):
    scale = {"p": 1e-12, "n": 1e-9}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def pulse(line):
    return [spice_number(word) for word in line.split("pulse(")[1].rstrip(")").split()]


def test_bench_clock_at_50_is_the_lanes():
    bench = clock_tb.lane_sources(1.8, 0.5)
    lane = sources.serialiser_sources(1.8, [0], 4.5e-9, 2.5e-9)
    clock = [line for line in bench if line.startswith("vck")]
    assert len(clock) == 1
    assert pulse(clock[0]) == pytest.approx(pulse(next(line for line in lane if line.startswith("vck"))))
    assert pulse(clock[0])[5] == pytest.approx(PERIOD / 2 - clock_tb.EDGE)
    assert pulse(clock_tb.lane_sources(1.8, 0.4)[1])[5] == pytest.approx(0.4 * PERIOD - clock_tb.EDGE)
    names = [line.split()[0] for line in bench if not line.startswith("*")]
    assert names == ["vck", "rck", "vrst", "rrst"]
    with_words = [line.split()[0] for line in clock_tb.lane_sources(1.8, 0.5, [0], 2.5e-9)
                  if line.strip() and not line.startswith("*")]
    assert with_words[:4] == names and len(with_words) == 4 + 32
    with pytest.raises(ValueError):
        clock_tb.lane_sources(1.8, 0.5, [0])


@pytest.mark.parametrize("corner, side", [("ss", "latest"), ("tt", "latest"), ("ff", "earliest")])
def test_clock_deck_words_take_the_stated_edge_and_the_corners_arrival(corner, side):
    arrival = getattr(sources.read_window(), side)
    text, c = clock_tb.deck(corner, 0.5, [(0, 64)], 20e-9)
    words = prbs.words16(prbs.prbs7(16 * (int(20e-9 / (16 * PERIOD)) + 2)))
    assert "\n".join(sources.word_lines(c["vdd"], words, clock_tb.WORD_EDGE, arrival)) in text


def test_bench_clock_refuses_a_duty_out_of_range():
    with pytest.raises(ValueError):
        sources.bench_clock(1.8, 0.25)
    with pytest.raises(ValueError):
        clock_tb.lane_sources(1.8, 0.75)


def test_path_waves_read_by_short_names(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(xcore.clk) v(ck78)\n" + "".join(f"{i}e-12 0.{i % 10} 1.0\n" for i in range(20)))
    waves = clock_tb.read_path_waves(path, ["clk", "ck78"])
    assert waves["clk"][3] == pytest.approx(0.3) and waves["ck78"][0] == 1.0
    assert clock_tb.node("xclocks.rst_div") == "xcore.xclocks.rst_div" and clock_tb.node("ck625") == "ck625"
    with pytest.raises(KeyError):
        clock_tb.read_path_waves(path, ["clkb"])


# transistor runs

def walk_schedule():
    """Code 63, across the MSB to 64, up to 127, down to 0 and back across the MSB."""
    step = 0.83e-9
    points = [(0, 63), (10e-9, 64)]
    t = 13e-9
    for code in list(range(67, 128, 3)) + [127]:
        points.append((t, code))
        t += step
    t += 2e-9
    for code in list(range(124, -1, -3)) + [0]:
        points.append((t, code))
        t += step
    t += 2e-9
    points += [(t, 63), (t + 3e-9, 64)]
    return points, t + 6e-9


@pytest.mark.long
def test_dividers_run_through_a_code_walk_at_ss_60():
    schedule, stop = walk_schedule()
    signals = ["ckr", "clk", "clkb", "xclocks.rst_div"] + clock_tb.DIVIDED
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    waves, _, c = clock_tb.simulate("ss", 0.6, schedule, stop, BUILD / "r4_ss_60",
                                    signals=signals, max_step=4e-12)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    half = c["vdd"] / 2
    edge = lambda s, up: measure.crossings(waves["time"], waves[s], half, up)
    ckr_rises, ckr_falls = edge("ckr", True), edge("ckr", False)

    # reset released clear of the ckr rising edges that clock the first divider
    release = edge("xclocks.rst_div", False)
    assert release.size == 1
    before = ckr_rises[ckr_rises < release[0]][-1]
    after = ckr_rises[ckr_rises > release[0]][0]
    fall = ckr_falls[ckr_falls < release[0]][-1]
    print(f"reset release {1e12 * (release[0] - fall):.0f} ps after a ckr fall, "
          f"{1e12 * (release[0] - before):.0f} ps after and {1e12 * (after - release[0]):.0f} ps "
          f"before ckr rising edges")
    assert min(release[0] - before, after - release[0]) > 0.15 * PERIOD

    # every divided clock keeps toggling in phase from the first code change on
    edges = {s: (edge(s, True), edge(s, False)) for s in clock_tb.DIVIDED}
    spread = clock_tb.divider_chain(ckr_rises, edges, schedule[1][0] - PERIOD)
    print("divided clock delay spread (ps): "
          + ", ".join(f"{k} {1e12 * v:.1f}" for k, v in spread.items()) + f"; cpu {cpu:.0f} s")
    assert all(v < 10e-12 for v in spread.values()), spread
    assert edges["ck78"][0].size >= (stop - schedule[1][0]) / (16 * PERIOD) - 1


@pytest.mark.long
def test_duty_at_the_fixed_code_at_tt():
    waves, _, c = clock_tb.simulate("tt", 0.5, [(0, clock_tb.TT_CODE)], 24e-9,
                                    BUILD / "duty_tt_50")
    figures = clock_tb.clock_figures(waves, c["vdd"], (10e-9, 24e-9))
    print(f"code {clock_tb.TT_CODE}: duty clk {100 * figures['duty_clk']:.2f}%, "
          f"clkb {100 * figures['duty_clkb']:.2f}%, ckr to clk {1e12 * figures['delay_ckr_clk']:.0f} ps")
    assert 0.47 <= figures["duty_clk"] <= 0.53, figures["duty_clk"]
    assert 0.47 <= figures["duty_clkb"] <= 0.53, figures["duty_clkb"]
