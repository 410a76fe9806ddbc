"""FFE retimer and final muxes: the three taps one UI apart, pre first, without runts."""

import numpy as np
import pytest

from bench import kit, prbs, sources
from bench import tree_tb as tb

UI = tb.UI


def test_tree_deck_sends_prbs7_words_on_the_lane_word_lines():
    deck, info = tb.build_deck("tt", 4, 4.5e-9, 2.5e-9)
    assert info["bits"] == prbs.prbs7(64)
    for line in sources.word_lines(info["vdd"], prbs.words16(info["bits"]), 4.5e-9, 2.5e-9):
        assert line in deck, line


def test_tree_deck_runs_the_clocks_level():
    deck, info = tb.build_deck("tt", 4, 4.5e-9, 2.5e-9)
    circuit = deck.split(".control")[0]
    # code 64 on the rails, the bench clock through 50 ohm with 60 ps edges
    assert "xcore ck_in rst vss vss vss vss vss vss vdd even odd pre main post" in circuit
    assert "rck ck_src ck_in 50" in circuit
    assert sources.bench_clock(info["vdd"])[1] in circuit
    # no source reaches a clock net
    driven = {line.split()[1] for line in circuit.splitlines() if line.startswith(("v", "V"))}
    assert driven == {"vdd", "vss", "ck_src", "rst_src"} | {f"dsrc{i}" for i in range(16)}
    assert info["edge"] == pytest.approx(4.5e-9) and info["arrival"] == pytest.approx(2.5e-9)


def bench_lines(deck):
    lines = []
    for line in deck.split(".control")[0].splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def included_parts(deck):
    return [line.split()[1] for line in bench_lines(deck) if line.lower().startswith(".include")]


def own_loads(deck):
    return [line for line in bench_lines(deck) if line.lower().startswith(("c", "l"))]


@pytest.mark.parametrize("which", ["tree", "retimer"])
def test_decks_take_every_wire_and_load_from_the_lane_levels(tmp_path, which):
    if which == "tree":
        deck, _ = tb.build_deck("tt", 4, 4.5e-9, 2.5e-9)
        levels = tb.TREE_LEVELS
    else:
        deck, _ = tb.retimer_deck("tt", tmp_path, prbs.prbs7(20))
        levels = tb.RETIMER_LEVELS
    included = included_parts(deck)
    for line in kit.level_includes(*levels):
        assert line.split()[1] in included, line
    for level in levels:
        for cell in kit.level_parts(level)[1]:
            assert f"{kit.ROOT}/spice/{cell}.spice" in included, cell
    assert own_loads(deck) == [], f"{which} deck holds wires or loads of its own"
    instanced = {line.split()[-1] for line in bench_lines(deck) if line.lower().startswith("x")}
    assert {"clock_ffe", "tap_buffers"} <= instanced
    assert not {"clocks", "ffe", "taps", "final_mux", "ffe_retimer", "dcc_det"} & instanced


def test_own_loads_finds_a_copied_wire(tmp_path):
    deck, _ = tb.retimer_deck("tt", tmp_path, prbs.prbs7(20))
    deck = deck.replace(".control", "cw_clk xcore.clk vss 15f\n.control", 1)
    assert own_loads(deck) == ["cw_clk xcore.clk vss 15f"]


def test_clock_phase_known_answer():
    ckr = np.arange(10) * tb.PERIOD
    assert tb.clock_phase(ckr, ckr + 34e-12, tb.PERIOD) == pytest.approx(34e-12)
    # a clock that leads by 100 ps is 700 ps behind the previous edge
    assert tb.clock_phase(ckr, ckr - 100e-12, tb.PERIOD) == pytest.approx(700e-12)
    assert tb.clock_phase(ckr[::-1], (ckr + 648e-12)[::-1], tb.PERIOD) == pytest.approx(648e-12)
    with pytest.raises(ValueError):
        tb.clock_phase(ckr, [], tb.PERIOD)


def passing_result():
    res = {f"sample_{name}": (0.3, "setup") for name, _, _, _, _ in tb.STAGES}
    res.update({f"mux_{name}": (100e-12, 125e-12) for name, _, _, _ in tb.MUXES})
    res.update(tap_skew=5e-12, bits=180, errors=0, pre_errors=0, post_errors=0,
               pre_lag=prbs.PERIOD - 1, post_lag=1)
    return res


def test_misses_flags_each_limit():
    assert tb.misses(passing_result()) == []
    cases = [("sample_4:2", (0.24, "hold")), ("mux_16:8", (100e-12, 119e-12)),
             ("mux_final", (125e-12, 100e-12)), ("tap_skew", 13e-12), ("bits", 100),
             ("errors", 1), ("post_errors", 2), ("pre_lag", 1), ("post_lag", 0)]
    for key, value in cases:
        res = passing_result()
        res[key] = value
        assert len(tb.misses(res)) == 1, key
    res = passing_result()
    res["sample_retimer"] = (float("nan"), None)
    assert tb.misses(res)
    with pytest.raises(KeyError):
        tb.misses({"bits": 180})


def test_crossings_known_answer():
    t = np.linspace(0, 4e-9, 4001)
    v = np.sin(np.pi * t / 1e-9 + 0.3)
    shift = 0.3 / np.pi * 1e-9
    assert np.allclose(tb.crossings(t, v, 0.0, "fall"), [1e-9 - shift, 3e-9 - shift], atol=2e-12)
    assert np.allclose(tb.crossings(t, v, 0.0, "rise"), [2e-9 - shift, 4e-9 - shift], atol=2e-12)
    assert np.allclose(tb.crossings(t, v, 0.5, "rise"), [1e-9 / 6 - shift, 2e-9 + 1e-9 / 6 - shift],
                       atol=2e-12)
    with pytest.raises(ValueError):
        tb.crossings(t, v[:-1], 0.0)


def test_sampling_margin_picks_the_nearer_side():
    assert tb.sampling_margin([100e-12, 900e-12], [300e-12], 800e-12) == pytest.approx((0.25, "setup"))
    assert tb.sampling_margin([250e-12, 900e-12], [300e-12], 800e-12) == pytest.approx((0.0625, "setup"))
    assert tb.sampling_margin([100e-12, 350e-12], [300e-12], 800e-12) == pytest.approx((0.0625, "hold"))
    assert tb.sampling_margin([100e-12], [300e-12, 60e-12], 800e-12) == pytest.approx((0.05, "hold"))
    with pytest.raises(ValueError):
        tb.sampling_margin([], [300e-12], 800e-12)


def test_delays_take_the_last_edge_before_each_output():
    opened = [0.0, 1000e-12]
    assert np.allclose(tb.clock_to_output(opened, [150e-12, 1120e-12], 400e-12), [150e-12, 120e-12])
    assert np.allclose(tb.clock_to_output(opened[::-1], [1120e-12, 150e-12], 400e-12), [150e-12, 120e-12])
    assert len(tb.clock_to_output(opened, [600e-12], 400e-12)) == 0
    assert np.allclose(tb.select_to_output([0.0, 400e-12], [90e-12, 530e-12], 400e-12), [90e-12, 130e-12])


def test_align_and_errors():
    sent = np.array(prbs.prbs7(prbs.PERIOD))
    received = np.resize(np.roll(sent, -5), 200)
    assert tb.align(received, sent) == (5, 0)
    received[50] ^= 1
    assert tb.align(received, sent) == (5, 1)
    with pytest.raises(ValueError):
        tb.align(received[:100], sent)


def synthetic(bits, vdd=1.8, runt_at=None):
    t = np.arange(0, (len(bits) + 1) * UI, 2e-12)
    edges = np.arange(len(bits)) * UI
    v = np.zeros_like(t)
    for k, b in enumerate(bits):
        v[t >= edges[k]] = vdd * b
    v = np.convolve(v, np.ones(10) / 10, mode="same")
    if runt_at is not None:
        mid = (t > runt_at * UI) & (t < runt_at * UI + 30e-12)
        v[mid] = vdd - v[mid]
    return t, v, edges


def test_slot_check_finds_a_runt():
    bits = prbs.prbs7(40)
    t, v, edges = synthetic(bits)
    bad, values = tb.slot_check(t, v, edges[1:-1], 0.9, 1.8)
    assert bad == 0 and values == bits[1:len(values) + 1]
    keep = next(k for k in range(2, 38) if bits[k] == bits[k - 1])
    t, v, edges = synthetic(bits, runt_at=keep)
    assert tb.slot_check(t, v, edges[1:-1], 0.9, 1.8)[0] == 1


def test_load_waves_rejects_garbled_files(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 1 2\n1 1 2\n")
    with pytest.raises(RuntimeError):
        tb.load_waves(path, ["a"])
    path.write_text("time v(a)\n0 1\n1 1\n")
    with pytest.raises(RuntimeError):
        tb.load_waves(path, ["b"])


def test_retimer_taps_one_ui_apart():
    """About 40 CPU seconds at tt."""
    folder = kit.ROOT / "build" / "tree" / "retimer_tt"
    bits = prbs.prbs7(60)
    deck, info = tb.retimer_deck("tt", folder, bits)
    kit.run(deck, folder, "retimer")
    w = tb.load_waves(folder / "waves.txt", info["nodes"])
    t, vdd = w["time"], info["vdd"]
    clk = tb.crossings(t, w[tb.CLK], vdd / 2)
    # the streams are timed from the bench clock, so clk must rise where CLOCK_PATH puts it
    rises = tb.crossings(t, w[tb.CLK], vdd / 2, "rise")
    late = (rises[rises > info["offset"] + 4 * tb.PERIOD] - info["offset"]) % tb.PERIOD
    assert np.all((late < 20e-12) | (late > tb.PERIOD - 20e-12)), "clk off the bench's estimate"
    delay = np.median(tb.select_to_output(clk, tb.crossings(t, w["main"], vdd / 2), UI))
    # skip the start-up and the held end of the streams
    starts = clk[(clk > info["offset"] + 4 * tb.PERIOD) & (clk < info["stop"] - 3 * tb.PERIOD)] + delay
    sent = np.array(prbs.prbs7(prbs.PERIOD))
    shifts = {}
    for tap in ("pre", "main", "post"):
        bad, values = tb.slot_check(t, w[tap], starts, vdd / 2, vdd)
        assert len(values) >= 45
        assert bad == 0, f"{tap}: {bad} slots with a runt or a double crossing"
        shift, errors = tb.align(values, sent, minimum=45)
        assert errors == 0, f"{tap}: {errors} errors"
        shifts[tap] = shift
    print(f"shifts pre {shifts['pre']} main {shifts['main']} post {shifts['post']}")
    assert (shifts["pre"] - shifts["main"]) % prbs.PERIOD == 1
    assert (shifts["main"] - shifts["post"]) % prbs.PERIOD == 1

