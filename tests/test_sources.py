import numpy as np
import pytest

from bench import clock_tb, kit, prbs, sources

NS = 1e-9
PS = 1e-12
WORD = sources.WORD_PERIOD
PERIOD = sources.PERIOD


def window_file(tmp_path, text):
    path = tmp_path / "d_window.tcl"
    path.write_text(text)
    return path


# d window reader

def test_window_of_the_flow_reads():
    window = sources.read_window()
    assert 0 <= window.earliest < window.latest <= WORD
    assert sources.read_window(kit.ROOT / "flow" / "d_window.tcl") == window


def test_window_known_answer_with_comments(tmp_path):
    path = window_file(tmp_path, "# late and early\n\nset d_earliest_ns 0.25\n  # kept\n"
                                 "set d_latest_ns 1.75e0\n")
    window = sources.read_window(path)
    assert window.latest == pytest.approx(1.75 * NS, abs=1e-21)
    assert window.earliest == pytest.approx(0.25 * NS, abs=1e-21)


@pytest.mark.parametrize("text", [
    "set d_latest_ns 2.5\n",
    "set d_earliest_ns 0.3\n",
    "set d_latest_ns 2.5\nset d_earliest_ns 0.3\nset d_latest_ns 2.4\n",
    "set d_latest_ns 2.5 ;# late\nset d_earliest_ns 0.3\n",
    "set d_latest_ns 2.5\nset d_earliest_ns 0.3\nputs done\n",
    "set d_latest 2.5\nset d_earliest_ns 0.3\n",
    "set d_latest_ns 2.5ns\nset d_earliest_ns 0.3\n",
    "set d_latest_ns late\nset d_earliest_ns 0.3\n",
    "set d_latest_ns 2_5\nset d_earliest_ns 0.3\n",
    "set d_latest_ns nan\nset d_earliest_ns 0.3\n",
    "set d_latest_ns 0.3\nset d_earliest_ns 0.3\n",
    "set d_latest_ns 0.3\nset d_earliest_ns 2.5\n",
    "set d_latest_ns 6.5\nset d_earliest_ns 0.3\n",
    "set d_latest_ns 2.5\nset d_earliest_ns -0.1\n",
    "",
])
def test_window_refuses_a_missing_repeated_or_garbled_setting(tmp_path, text):
    with pytest.raises(ValueError):
        sources.read_window(window_file(tmp_path, text))


def test_window_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        sources.read_window(tmp_path / "none.tcl")


def test_arrival_follows_the_process():
    window = sources.Window(latest=2.5 * NS, earliest=0.3 * NS)
    assert sources.arrival("ss", window) == 2.5 * NS
    assert sources.arrival("tt", window) == 2.5 * NS
    assert sources.arrival("ff", window) == 0.3 * NS
    for corner in kit.CROSSINGS:
        process = kit.corner_settings(corner)["process"]
        expected = window.earliest if process == "ff" else window.latest
        assert sources.arrival(process, window) == expected
    with pytest.raises(ValueError):
        sources.arrival("xx", window)


# word lines

def pwl_points(lines, bit):
    """Times and levels of word line bit's PWL source."""
    text, taking = "", False
    for line in "\n".join(lines).splitlines():
        if line.startswith(f"vd{bit} "):
            text, taking = line.split("pwl(")[1], True
        elif taking and line.startswith("+"):
            text += " " + line[1:]
        else:
            taking = False
    numbers = [float(x) for x in text.rstrip(")").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


@pytest.mark.parametrize("arrival", [2.5 * NS, 0.3 * NS])
def test_word_line_changes_centre_on_the_edge_plus_arrival(arrival):
    edge = 4.9138 * NS
    words = prbs.words16(prbs.prbs7(16 * 13))
    lines = sources.word_lines(1.71, words, edge, arrival)
    for bit in range(16):
        assert f"rd{bit} dsrc{bit} d{bit} 100" in lines
        t, v = pwl_points(lines, bit)
        values = prbs.word_bits(words, bit)
        changes = [k for k in range(1, len(values)) if values[k] != values[k - 1]]
        assert t[0] == 0 and v[0] == 1.71 * values[0]
        starts, ends = t[1::2], t[2::2]
        assert len(starts) == len(changes) == len(ends)
        expected = edge + np.array(changes) * WORD + arrival
        assert np.allclose((starts + ends) / 2, expected, rtol=0, atol=1e-18)
        assert np.allclose(ends - starts, sources.EDGE, rtol=0, atol=1e-18)


def test_word_lines_hold_word_zero_through_the_first_close():
    edge, arrival = 4.5 * NS, 2.5 * NS
    words = [0xFFFF, 0x0000, 0xFFFF]
    t, v = pwl_points(sources.word_lines(1.8, words, edge, arrival), 3)
    level = np.interp([edge + WORD / 2, edge + 1.5 * WORD, edge + 2.5 * WORD], t, v)
    assert list(level) == [1.8, 0.0, 1.8]


def test_word_lines_refuse_an_edge_or_arrival_out_of_range():
    with pytest.raises(ValueError):
        sources.word_lines(1.8, [1, 2], 0.0, 2.5 * NS)
    with pytest.raises(ValueError):
        sources.word_lines(1.8, [1, 2], 4.5 * NS, WORD)
    with pytest.raises(ValueError):
        sources.word_lines(1.8, [1, 2], 4.5 * NS, -0.1 * NS)


# edge run

def clock(time, rises, high=0.5 * WORD, edge=100 * PS, vdd=1.8):
    """A clock of trapezoid pulses from each rising edge at vdd/2, high for high."""
    wave = np.zeros_like(time)
    for r in rises:
        up = np.clip((time - r) / edge + 0.5, 0, 1)
        down = np.clip((r + high - time) / edge + 0.5, 0, 1)
        wave = np.maximum(wave, np.minimum(up, down))
    return vdd * wave


def edge_axis(stop=clock_tb.EDGE_STOP):
    return np.linspace(0, stop, 11601)


def test_edges_known_answer():
    time = edge_axis()
    first = 4.9138 * NS
    wave = clock(time, [first, first + WORD])
    found = clock_tb.ck156_edges(time, wave, 1.8)
    assert found[0] == pytest.approx(first, abs=0.01 * PS)
    assert found[1] - found[0] == pytest.approx(WORD, abs=0.01 * PS)
    assert clock_tb.steady_edge(time, wave, 1.8) == pytest.approx(first, abs=0.01 * PS)


@pytest.mark.parametrize("late", [18 * PS, -7 * PS])
def test_steady_edge_counts_back_from_the_second_rise(late):
    time = edge_axis()
    steady = 3.4264 * NS
    wave = clock(time, [steady + late, steady + WORD])
    first, second = clock_tb.ck156_edges(time, wave, 1.8)
    assert first == pytest.approx(steady + late, abs=0.01 * PS)
    assert clock_tb.steady_edge(time, wave, 1.8) == pytest.approx(steady, abs=0.01 * PS)


def test_edges_leave_out_a_rise_before_the_reset_release():
    time = edge_axis()
    wave = clock(time, [0.6 * NS, 4.5 * NS, 4.5 * NS + WORD], high=1.0 * NS)
    assert clock_tb.ck156_edges(time, wave, 1.8)[0] == pytest.approx(4.5 * NS, abs=0.01 * PS)


def test_edges_refuse_a_missing_second_edge_or_a_wrong_period():
    time = edge_axis()
    with pytest.raises(ValueError):
        clock_tb.ck156_edges(time, clock(time, [4.5 * NS]), 1.8)
    for off in (40 * PS, -40 * PS):
        with pytest.raises(ValueError):
            clock_tb.ck156_edges(time, clock(time, [4.5 * NS, 4.5 * NS + WORD + off]), 1.8)
        with pytest.raises(ValueError):
            clock_tb.steady_edge(time, clock(time, [4.5 * NS, 4.5 * NS + WORD + off]), 1.8)
    with pytest.raises(ValueError):
        clock_tb.ck156_edges(time, clock(time, [4.5 * NS, 4.5 * NS + WORD - PERIOD], high=1 * NS), 1.8)


def test_edges_refuse_a_run_cut_short_or_garbled():
    time = edge_axis()
    wave = clock(time, [4.5 * NS, 4.5 * NS + WORD])
    cut = time < 11.0 * NS
    with pytest.raises(ValueError):
        clock_tb.ck156_edges(time[cut], wave[cut], 1.8)
    bad = wave.copy()
    bad[500] = np.nan
    with pytest.raises(ValueError):
        clock_tb.ck156_edges(time, bad, 1.8)
    with pytest.raises(ValueError):
        clock_tb.ck156_edges(time, wave[:-1], 1.8)


def test_edge_deck_runs_the_lanes_clock_levels_with_d_low():
    text = clock_tb.edge_deck([".include header.spice", ".include cells.spice"], 1.71)
    circuit = text.split(".control")[0]
    for line in kit.level_includes(*clock_tb.levels(tree=True)):
        assert line in circuit
    for line in clock_tb.path_lines(1.71, 0.5, [(0, 64)], tree=True):
        assert line in circuit
    assert [f"vd{bit} d{bit} 0 0" for bit in range(16)] == [
        line for line in circuit.splitlines() if line.split()[:1] in [[f"vd{bit}"] for bit in range(16)]]
    for line in clock_tb.CORE + clock_tb.TREE + clock_tb.TAP_LOADS:
        assert line in circuit
    assert not any(line.split()[0][0] in "cl" for line in circuit.splitlines() if line.strip())
    assert kit.TRAN_OPTIONS in circuit
    control = text.split(".control")[1]
    assert f"tran 2p {clock_tb.EDGE_STOP:.4e} 0 2e-11" in control
    assert "set num_threads=1" in control
    plain = clock_tb.edge_deck([], 1.8, options=None, max_step=10 * PS)
    assert kit.TRAN_OPTIONS not in plain and " 0 1e-11\n" in plain


# d arrival

def lane_waves(arrival, changes=(1, 2, 4, 5, 8), first=4.5 * NS, words=10, vdd=1.8):
    """ck156 from first and a word line changing arrival after the rising edges named."""
    time = np.arange(0, first + words * WORD, 2 * PS) + 0.7 * PS
    ck156 = clock(time, first + np.arange(words) * WORD, vdd=vdd)
    line = np.zeros_like(time)
    for n, k in enumerate(sorted(changes)):
        centre = first + k * WORD + arrival
        line += (-1) ** n * np.clip((time - centre) / sources.EDGE + 0.5, 0, 1)
    return time, ck156, vdd * line


@pytest.mark.parametrize("arrival", [2.5 * NS, 0.3 * NS])
def test_d_arrival_known_answer(arrival):
    time, ck156, line = lane_waves(arrival)
    delays = sources.word_arrivals(time, ck156, {"d0": line}, 1.8)
    assert delays.size == 5
    assert np.allclose(delays, arrival, atol=0.05 * PS)
    assert sources.d_arrival(time, ck156, {"d0": line}, 1.8, arrival) == pytest.approx(arrival, abs=0.05 * PS)


def test_d_arrival_against_the_falling_edge_is_half_a_period_off():
    time, ck156, line = lane_waves(2.5 * NS)
    swapped = sources.d_arrival(time, 1.8 - ck156, {"d0": line}, 1.8, 2.5 * NS)
    assert swapped == pytest.approx(2.5 * NS + WORD / 2, abs=0.05 * PS)


def test_d_arrival_takes_the_worst_in_both_orders():
    early = lane_waves(2.49 * NS)
    late = lane_waves(2.52 * NS, changes=(2, 3, 6))
    assert np.array_equal(early[1], late[1])
    time, ck156 = early[0], early[1]
    for lines in ({"d0": early[2], "d8": late[2]}, {"d0": late[2], "d8": early[2]}):
        worst = sources.d_arrival(time, ck156, lines, 1.8, 2.5 * NS)
        assert worst == pytest.approx(2.52 * NS, abs=0.05 * PS)
        worst = sources.d_arrival(time, ck156, lines, 1.8, 2.53 * NS)
        assert worst == pytest.approx(2.49 * NS, abs=0.05 * PS)


def test_d_arrival_refuses_a_missing_edge():
    time, ck156, line = lane_waves(2.5 * NS)
    lost = np.where((time > 4.5 * NS + 3.5 * WORD) & (time < 4.5 * NS + 4.5 * WORD), 0.0, ck156)
    with pytest.raises(ValueError):
        sources.word_arrivals(time, lost, {"d0": line}, 1.8)
    late_start = np.where(time < 4.5 * NS + 2.5 * WORD, 0.0, ck156)
    with pytest.raises(ValueError):
        sources.word_arrivals(time, late_start, {"d0": line}, 1.8)


def test_d_arrival_refuses_a_garbled_or_still_input():
    time, ck156, line = lane_waves(2.5 * NS)
    bad = line.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        sources.word_arrivals(time, ck156, {"d0": bad}, 1.8)
    with pytest.raises(ValueError):
        sources.word_arrivals(time, ck156, {"d0": line[:-1]}, 1.8)
    with pytest.raises(ValueError):
        sources.word_arrivals(time, ck156, {"d0": np.zeros_like(line)}, 1.8)
    with pytest.raises(ValueError):
        sources.word_arrivals(time, ck156, {}, 1.8)
