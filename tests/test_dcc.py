import math

import numpy as np
import pytest

from bench import clock_tb, dcc_tb, kit, logic_run, sources
from model import dcc

PERIOD = dcc.PERIOD
VDD = 1.8


def clock(time, duty, low=0.0, high=VDD, edge=20e-12, period=PERIOD, phase=0.3):
    """Trapezoid clock with duty at the half level, rising edges centred at phase periods."""
    position = ((np.asarray(time) / period - phase) % 1.0) * period
    ramp = np.minimum(position / edge + 0.5, (duty * period - position) / edge + 0.5)
    ramp = np.where(position > period - edge / 2, (position - period) / edge + 0.5, ramp)
    return low + (high - low) * np.clip(ramp, 0, 1)


def samples(stop, step=1e-12):
    return np.arange(0, stop, step) + step / 3


# means and duty over a window

@pytest.mark.parametrize("duty", [0.4, 0.62])
def test_period_mean_and_duty_of_a_known_clock(duty):
    t = samples(6 * PERIOD)
    v = clock(t, duty, low=0.1, high=1.7)
    for start in (1.1 * PERIOD, 2.47 * PERIOD):
        assert dcc.period_mean(t, v, start, start + PERIOD) == pytest.approx(0.1 + 1.6 * duty, abs=1e-4)
        assert dcc.high_fraction(t, v, 0.9, start, start + PERIOD) == pytest.approx(duty, abs=1e-4)


def test_duty_of_the_complement_and_of_a_stopped_clock():
    t = samples(4 * PERIOD)
    v = clock(t, 0.4)
    assert dcc.high_fraction(t, VDD - v, VDD / 2, PERIOD, 2 * PERIOD) == pytest.approx(0.6, abs=1e-4)
    assert dcc.high_fraction(t, np.full(t.size, 1.7), VDD / 2, PERIOD, 2 * PERIOD) == 1.0
    assert dcc.high_fraction(t, np.full(t.size, 0.05), VDD / 2, PERIOD, 2 * PERIOD) == 0.0


def test_window_measures_fail_on_garbled_input():
    t = samples(3 * PERIOD)
    v = clock(t, 0.5)
    with pytest.raises(ValueError):
        dcc.period_mean(t, v, 2 * PERIOD, 4 * PERIOD)
    with pytest.raises(ValueError):
        dcc.high_fraction(t, v[:-1], VDD / 2, 0, PERIOD)
    with pytest.raises(ValueError):
        dcc.high_fraction(t[::-1], v, VDD / 2, 0, PERIOD)
    bad = v.copy()
    bad[50] = np.nan
    with pytest.raises(ValueError):
        dcc.high_fraction(t, bad, VDD / 2, 0, PERIOD)


# one walk's figures

def walk_waves(codes, duty_of_code):
    """clk and clkb of a walk whose duty follows each code from its start."""
    ends = dcc.change_times(len(codes))
    t = samples(ends[-1] + 0.1e-9, 2e-12)
    index = np.searchsorted(ends, t)
    duty = np.array([duty_of_code(c) for c in codes])[np.minimum(index, len(codes) - 1)]
    clk = clock(t, duty)
    return t, clk, VDD - clk, ends


def test_code_figures_follow_the_codes():
    codes = [10, 70, 71, 120]
    t, clk, clkb, ends = walk_waves(codes, lambda c: 0.3 + 0.003 * c)
    figures = dcc.code_figures(t, clk, clkb, VDD, ends)
    expected = 0.3 + 0.003 * np.array(codes)
    assert np.allclose(figures["duty_clk"], expected, atol=2e-4)
    assert np.allclose(figures["duty_clkb"], 1 - expected, atol=2e-4)
    assert np.allclose(figures["mean_clk"] - figures["mean_clkb"], VDD * (2 * expected - 1), atol=1e-3)


def test_code_figures_average_odd_and_even_periods():
    codes = [30, 90]
    ends = dcc.change_times(len(codes))
    t = samples(ends[-1] + 0.1e-9, 2e-12)
    odd = np.floor(t / PERIOD - 0.3) % 2 == 1
    clk = np.where(odd, clock(t, 0.55), clock(t, 0.45))
    figures = dcc.code_figures(t, clk, VDD - clk, VDD, ends)
    assert np.allclose(figures["duty_clk"], 0.5, atol=2e-4)
    assert np.allclose(figures["mean_clk"] - figures["mean_clkb"], 0, atol=1e-3)


def test_fine_walk_runs_outside_in():
    assert dcc.outside_in(range(61, 68)) == [61, 67, 62, 66, 63, 65, 64]
    assert dcc.outside_in([5, 6]) == [5, 6]
    assert sorted(dcc.outside_in(range(10))) == list(range(10))


def test_code_figures_of_swapped_clocks_change_sign():
    codes = [20, 90]
    t, clk, clkb, ends = walk_waves(codes, lambda c: 0.3 + 0.003 * c)
    straight = dcc.code_figures(t, clk, clkb, VDD, ends)
    swapped = dcc.code_figures(t, clkb, clk, VDD, ends)
    difference = straight["mean_clk"] - straight["mean_clkb"]
    assert difference[0] < -0.1 and difference[1] > 0.1
    assert np.allclose(swapped["mean_clk"] - swapped["mean_clkb"], -difference)


def test_code_figures_fail_on_a_short_hold_or_a_short_waveform():
    codes = [20, 90]
    t, clk, clkb, ends = walk_waves(codes, lambda c: 0.5)
    with pytest.raises(ValueError):
        dcc.code_figures(t, clk, clkb, VDD, [ends[0], ends[0] + 2 * PERIOD])
    short = t < ends[-1] - PERIOD
    with pytest.raises(ValueError):
        dcc.code_figures(t[short], clk[short], clkb[short], VDD, ends)


# the model's equations

def blocks(duty_of_code=lambda c: 0.3 + 0.003 * c, codes=(0, 32, 64, 65, 66, 67, 68, 96, 127),
           offset_mv=0.0, swap=False):
    """A record whose duty follows duty_of_code and whose means are vdd times the duty."""
    codes = np.array(codes)
    duty = np.array([duty_of_code(c) for c in codes])
    clk, clkb = (1 - duty, duty) if swap else (duty, 1 - duty)
    return dcc.Blocks(vdd=VDD, duty_in=0.4, codes=codes, duty_clk=clk, duty_clkb=clkb,
                      mean_clk=VDD * clk, mean_clkb=VDD * clkb, offset_mv=offset_mv)


def flip(curve):
    changes = [k for k in range(1, len(curve)) if curve[k] != curve[k - 1]]
    assert len(changes) == 1, changes
    return changes[0]


def test_difference_is_the_difference_of_the_means():
    b = blocks()
    assert dcc.difference(b)[100] == pytest.approx(VDD * (2 * 0.6 - 1))
    assert dcc.levels(b)[0][80] == pytest.approx(VDD * 0.54)
    assert dcc.duty(b)[1][80] == pytest.approx(0.46)


@pytest.mark.parametrize("offset_mv, first_one", [(0.0, 67), (10.0, 68), (-10.0, 66)])
def test_decisions_flip_where_avp_passes_avn_by_the_offset(offset_mv, first_one):
    curve = dcc.decisions(blocks(offset_mv=offset_mv))
    assert len(curve) == 128 and set(curve) == {0, 1}
    assert curve[0] == 0 and curve[127] == 1
    assert flip(curve) == first_one


def test_swapped_clocks_invert_the_decisions():
    straight = dcc.decisions(blocks())
    swapped = dcc.decisions(blocks(swap=True))
    assert swapped == [1 - x for x in straight]


def test_crossing_is_found_from_mid_scale_in_the_search_direction():
    assert dcc.crossing(blocks()) == pytest.approx(66.667, abs=1e-3)

    # a folded transfer with flips near 20 and near 100: decision 0 at mid-scale runs
    # the search up to the one near 100, and decision 1 runs it down to the one near 20
    def folded(c):
        return 0.6 if c < 20 else (0.4 if c <= 100 else 0.6)
    codes = (0, 19, 20, 64, 100, 101, 127)
    assert dcc.crossing(blocks(folded, codes)) == pytest.approx(100.5)
    assert dcc.crossing(blocks(lambda c: 1 - folded(c), codes)) == pytest.approx(19.5)
    assert dcc.crossing(blocks(lambda c: 0.45, (0, 64, 127))) is None


def test_trim_figures_pick_the_largest_step_either_way():
    base = lambda c: 0.3 + 0.003 * c
    codes = (0, 64, 65, 66, 67, 127)
    up = dcc.trim(blocks(lambda c: base(c) + (0.005 if c >= 66 else 0), codes))
    down = dcc.trim(blocks(lambda c: base(c) - (0.01 if c >= 65 else 0), codes))
    assert up["step_max"] == pytest.approx(0.8)
    assert down["step_max"] == pytest.approx(0.7)
    plain = dcc.trim(blocks(base, codes))
    assert plain["low"] == pytest.approx(30) and plain["high"] == pytest.approx(68.1)
    assert plain["step_mean"] == pytest.approx(0.3)
    assert plain["stopped"] == []
    stopped = dcc.trim(blocks(lambda c: 1.0 if c == 127 else base(c), codes))
    assert stopped["stopped"] == [127]
    assert stopped["step_mean"] == pytest.approx(0.3) and stopped["high"] == 100
    low = dcc.trim(blocks(lambda c: 0.0 if c < 64 else base(c) + (0.01 if c == 65 else 0), codes))
    assert low["stopped"] == [0] and low["step_max"] == pytest.approx(1.3)
    fine = blocks(lambda c: base(c) + (0.01 if c == 64 else 0), codes)
    fine.fine = [65, 66, 67]
    assert dcc.trim(fine)["step_max"] == pytest.approx(0.3)


def test_fine_codes_stay_inside_the_range():
    assert dcc.fine_codes(64.4) == list(range(61, 68))
    assert dcc.fine_codes(1.2) == list(range(0, 7))
    assert dcc.fine_codes(126.8) == list(range(121, 128))


def test_merge_keeps_the_later_walk():
    first = {"duty_clk": np.array([0.3, 0.5, 0.7]), "duty_clkb": np.array([0.7, 0.5, 0.3]),
             "mean_clk": np.array([0.5, 0.9, 1.3]), "mean_clkb": np.array([1.3, 0.9, 0.5])}
    later = {key: values[1:2] + 0.01 for key, values in first.items()}
    b = dcc.merge(VDD, 0.5, [((0, 64, 127), first), ((64,), later)], 2.0, [64])
    assert list(b.codes) == [0, 64, 127]
    assert b.duty_clk[1] == pytest.approx(0.51) and b.mean_clkb[1] == pytest.approx(0.91)
    assert b.offset_mv == 2.0 and b.fine == [64]


@pytest.mark.parametrize("change", [
    dict(codes=np.array([1, 64, 127])),
    dict(codes=np.array([0, 64, 126])),
    dict(codes=np.array([0, 64, 64, 127])),
    dict(codes=np.array([0, 63.5, 127])),
    dict(mean_clk=np.array([0.5, np.nan, 1.3])),
    dict(duty_clk=np.array([0.3, 1.2, 0.7])),
    dict(mean_clkb=np.array([1.3, 0.9])),
    dict(mean_clk=None),
    dict(vdd=0.0),
    dict(duty_in=40),
    dict(offset_mv=math.nan),
    dict(fine=[65]),
])
def test_a_garbled_record_fails(change):
    fields = dict(vdd=VDD, duty_in=0.5, codes=np.array([0, 64, 127]),
                  duty_clk=np.array([0.3, 0.5, 0.7]), duty_clkb=np.array([0.7, 0.5, 0.3]),
                  mean_clk=np.array([0.5, 0.9, 1.3]), mean_clkb=np.array([1.3, 0.9, 0.5]),
                  offset_mv=0.0, fine=[64])
    dcc.check(dcc.Blocks(**fields))
    fields.update(change)
    with pytest.raises(ValueError):
        dcc.decisions(dcc.Blocks(**fields))


# settled value of the averagers in the final run

def decay(final, amplitude, tau, stop=40e-9, ripple=3e-3):
    t = samples(stop, 5e-12)
    strobe = dcc_tb.STROBE_PERIOD
    return t, (final + amplitude * np.exp(-t / tau) + ripple * np.sin(2 * np.pi * t / PERIOD)
               + ripple * ((t % strobe) < 1e-9))


@pytest.mark.parametrize("final, amplitude, tau", [(4e-3, 0.09, 21e-9), (-6e-3, -0.12, 27e-9),
                                                   (0.02, 0.0, 20e-9)])
def test_settled_value_of_a_known_decay(final, amplitude, tau):
    t, v = decay(final, amplitude, tau)
    ripple_mean = 3e-3 * 1e-9 / dcc_tb.STROBE_PERIOD
    value, found_tau, error = dcc_tb.settled(t, v, dcc_tb.FIT_START)
    assert value == pytest.approx(final + ripple_mean, abs=2e-4)
    if amplitude:
        assert found_tau == pytest.approx(tau, rel=0.02)
    assert error < 1e-4


def test_window_means_stop_at_a_rounded_end():
    stop = 120e-9 * (1 - 1e-12)
    t = np.linspace(0, stop, 24001)
    centers, means = dcc_tb.window_means(t, np.full(t.size, 0.7), 8e-9, dcc_tb.STROBE_PERIOD, PERIOD)
    assert centers.size == 124 and centers[-1] + dcc_tb.STROBE_PERIOD / 2 <= stop
    assert np.allclose(means, 0.7)
    with pytest.raises(ValueError):
        dcc_tb.window_means(t, t, 110e-9, dcc_tb.STROBE_PERIOD, PERIOD)


def test_settled_value_fails_without_a_decay_to_fit():
    t, v = decay(0.0, 0.0, 20e-9, ripple=0)
    with pytest.raises(ValueError):
        dcc_tb.settled(t, v + 0.05 * t / 40e-9, dcc_tb.FIT_START)
    # five windows after the fit's start, one short of six
    short = t < dcc_tb.FIT_START + dcc_tb.STROBE_PERIOD + 4.5 * PERIOD
    with pytest.raises(ValueError, match="5 windows"):
        dcc_tb.settled(t[short], v[short], dcc_tb.FIT_START)


def test_final_figures_of_known_clocks():
    t, avp = decay(1e-3, 0.08, 20e-9, stop=40.1e-9, ripple=0)
    clk = clock(t, 0.485)
    waves = {"clk": clk, "clkb": VDD - clk, "avp": VDD / 2 + avp / 2, "avn": VDD / 2 - avp / 2}
    figures = dcc_tb.final_figures(t, waves, VDD, 40e-9)
    assert figures["duty_clk"] == pytest.approx(0.485, abs=2e-4)
    assert figures["duty_clkb"] == pytest.approx(0.515, abs=2e-4)
    assert figures["difference"] == pytest.approx(1e-3, abs=1e-4)


# the bench around the logic, on made-up blocks and final figures

@pytest.fixture
def stand_ins(monkeypatch):
    runs = {}

    def measure(folder, duty_in, corner=None, env=None, seed=None):
        runs["measure"] = (duty_in, corner, seed)
        return dcc.check(blocks(offset_mv=5.0))

    def final_run(folder, b, code, corner=None, env=None, seed=None):
        runs["final"] = code
        d = dcc.duty(b)[0][code]
        return dict(duty_clk=d, duty_clkb=1 - d, difference=float(dcc.difference(b)[code]) + 1e-3,
                    tau=20e-9, fit_error=1e-5)

    monkeypatch.setattr(dcc, "measure", measure)
    monkeypatch.setattr(dcc_tb, "final_run", final_run)
    return runs


def test_bench_takes_the_code_that_the_logic_finds(tmp_path, stand_ins):
    figures, failures = dcc_tb.run(tmp_path, 0.4, corner="tt")
    # decisions are 0 up to code 67 and 1 from 68, so the search from 64 stops at 68
    assert figures["dcc_code"] == 68 == stand_ins["final"]
    assert figures["dcc_done"] == 1 and figures["dcc_timeout"] == 0
    assert figures["duty_pct"] == pytest.approx(100 * (0.3 + 0.003 * 68))
    assert figures["avg_diff_error_mv"] == pytest.approx(1.0)
    assert failures == []


@pytest.mark.parametrize("clk, clkb", [(0.49, 0.52), (0.52, 0.49), (0.515, 0.49)])
def test_bench_judges_the_clock_further_from_half(tmp_path, stand_ins, monkeypatch, clk, clkb):
    original = dcc_tb.final_run

    def skewed(*args, **kwargs):
        return dict(original(*args, **kwargs), duty_clk=clk, duty_clkb=clkb)

    monkeypatch.setattr(dcc_tb, "final_run", skewed)
    figures, _ = dcc_tb.run(tmp_path, 0.4, corner="tt")
    worst = clk if abs(clk - 0.5) > abs(clkb - 0.5) else clkb
    assert figures["duty_pct"] == pytest.approx(100 * worst)
    assert (figures["duty_clk_pct"], figures["duty_clkb_pct"]) == pytest.approx((100 * clk, 100 * clkb))


def test_bench_fails_when_the_search_times_out(tmp_path, stand_ins, monkeypatch):
    monkeypatch.setattr(dcc, "decisions", lambda b: [0] * 128)
    figures, failures = dcc_tb.run(tmp_path, 0.4, corner="tt")
    assert figures["dcc_timeout"] == 1 and figures["dcc_code"] == logic_run.MID["dcc"]
    assert failures


def test_bench_fails_when_the_averagers_miss_the_model(tmp_path, stand_ins, monkeypatch):
    original = dcc_tb.final_run

    def off(*args, **kwargs):
        figures = original(*args, **kwargs)
        figures["difference"] += 2 * dcc_tb.AGREEMENT_MV / 1000
        return figures
    monkeypatch.setattr(dcc_tb, "final_run", off)
    assert dcc_tb.run(tmp_path, 0.4, corner="tt")[1]


def test_bench_outside_signoff_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_DUTY_IN"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        dcc_tb.main([])
    assert stop.value.code != 0


# dcc_det on transistors

def averager_deck(corner, duties, stop):
    """dcc_det and the comparator behind bench clocks of known duty, one copy a duty."""
    header, c = kit.header(corner)
    vdd = c["vdd"]
    lines = ["* averagers on bench clocks", header]
    lines += [f".include {kit.ROOT}/spice/{cell}.spice" for cell in ("dcc_det", "cmp")]
    lines += dcc_tb.strobe_lines(vdd)
    for k, duty in enumerate(duties):
        for side, d in (("p", duty), ("n", 1 - duty)):
            lines += [f"vck{side}{k} ck{side}{k}_src 0 pulse(0 {vdd} 0 {dcc.EDGE} {dcc.EDGE} "
                      f"{d * PERIOD - dcc.EDGE:.4e} {PERIOD})",
                      f"rck{side}{k} ck{side}{k}_src ck{side}{k} 100"]
        lines += [f"xdet{k} ckp{k} ckn{k} avp{k} avn{k} 0 dcc_det",
                  f"xcmp{k} avp{k} avn{k} strobe out{k} vcmp 0 cmp",
                  f"cw_out{k} out{k} 0 10f",
                  f".ic v(avp{k})={vdd * duty:.4f} v(xdet{k}.midp)={vdd * duty:.4f} "
                  f"v(avn{k})={vdd * (1 - duty):.4f} v(xdet{k}.midn)={vdd * (1 - duty):.4f}"]
    vectors = " ".join(f"v(avp{k}) v(avn{k})" for k in range(len(duties)))
    # no bypass here: at ff it left the settled averagers up to 1.3 mV off their inputs' means
    lines += [".options klu method=gear", ".control", "set num_threads=1", f"save {vectors}",
              f"tran 1p {stop:.4e} 0 5p", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def test_averagers_settle_to_the_mean_of_their_inputs_at_ff(tmp_path):
    duties = (0.45, 0.55)
    stop = 120e-9
    text, vdd = averager_deck("ff", duties, stop)
    kit.run(text, tmp_path, "averager")
    names = [f"{side}{k}" for k in range(len(duties)) for side in ("avp", "avn")]
    waves = clock_tb.read_waves(tmp_path / "waves.txt", names)
    t = waves["time"]
    last = stop - dcc_tb.STROBE_PERIOD
    for k, duty in enumerate(duties):
        difference = waves[f"avp{k}"] - waves[f"avn{k}"]
        settled = dcc.period_mean(t, difference, last, stop)
        expected = vdd * (2 * duty - 1)
        print(f"duty {duty}: avp - avn {1e3 * settled:.2f} mV against {1e3 * expected:.2f} mV")
        assert settled == pytest.approx(expected, abs=0.5e-3)

        # ripple just ahead of the last strobe, in duty at the final mux clock pins
        strobe = dcc_tb.FIRST_STROBE + dcc_tb.STROBE_PERIOD * math.floor(
            (stop - dcc_tb.FIRST_STROBE) / dcc_tb.STROBE_PERIOD)
        window = (t > strobe - 2 * PERIOD) & (t < strobe)
        ripple = 100 * np.abs(difference[window] - settled).max() / (2 * vdd)
        print(f"duty {duty}: ripple ahead of a strobe {ripple:.3f}% of duty")
        assert ripple < 0.2


def test_duty_deck_runs_the_lanes_own_levels():
    text = dcc.duty_deck(["* models"], VDD, 0.4, [64, 65], 10e-9, (0.8, 0.9))
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert includes == kit.level_includes("clock_ffe", "tap_buffers")
    assert "tree16" not in text
    assert ("xcore ck_in rst dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 even odd pre main post\n"
            "+ ck625 ck625b ck312 ck312b ck156 ck156b ck78 dcc_cmp vtree vclk vdiv vdcc vss clock_ffe"
            in text)
    assert "xtaps pre main post pre_t pre_c main_t main_c post_t post_c vdrv vss tap_buffers" in text
    assert "set num_threads=1" in text
    assert (".ic v(xcore.avp)=0.8000 v(xcore.xdet.midp)=0.8000 v(xcore.avn)=0.9000 "
            "v(xcore.xdet.midn)=0.9000") in text
    assert "v(xcore.xclocks.xdcc.rise)=1.8 v(xcore.xclocks.xdcc.riseb)=0" in text
    assert "save v(xcore.clk) v(xcore.clkb) v(xcore.avp) v(xcore.avn)" in text

    # the lane's bench clock at the bench duty, its reset, and code and data lines from real sources
    assert "vck ck_src 0 pulse(0 1.8 0 6e-11 6e-11 2.6000e-10 8e-10)" in text
    assert "rck ck_src ck_in 50" in text
    reset = [line for line in sources.divider_reset(VDD) if line.split()[:1] in (["vrst"], ["rrst"])]
    assert len(reset) == 2 and all(line in text.splitlines() for line in reset)
    assert all(f"rdcc{bit} dcc{bit}_src dcc{bit} 200" in text for bit in range(7))
    assert "reven even_src even 500" in text and "rodd odd vss 500" in text

    circuit = text.split(".control")[0]
    instances = []
    for line in circuit.splitlines():
        words = line.split()
        word = words[0].lower() if words else ""
        assert not word.startswith(".subckt") and "gate_load" not in line, line
        assert not word or word[0] not in "abcefghsw", f"a copied load or an ideal element: {line}"
        if word.startswith("x"):
            instances.append(word)
        if word.startswith(("v", "i")):
            assert not {"xcore.avp", "xcore.avn", "xcore.xdet.midp", "xcore.xdet.midn"} & set(words[1:3]), \
                f"a bench source on an averager node: {line}"
    assert instances == ["xcore", "xtaps"]
    with pytest.raises(ValueError):
        dcc.duty_deck(["* models"], VDD, 40, [64], 10e-9, (0.8, 0.9))


def test_final_deck_holds_the_averagers_until_release():
    text = dcc.duty_deck(["* models"], VDD, 0.5, [64], 22e-9, (0.8, 0.9), releases=(3.2e-9, 8e-9),
                         offset=0.01)
    circuit = text.split(".control")[0]
    switches = [line.split() for line in circuit.splitlines() if line.lower().startswith("s")]
    held = {words[1]: words[2:4] for words in switches}
    assert held == {"xcore.xdet.midp": ["start00", "hold0"], "xcore.avp": ["start01", "hold1"],
                    "xcore.xdet.midn": ["start10", "hold0"], "xcore.avn": ["start11", "hold1"]}
    assert all(words[4:] == ["0", "hold_switch"] for words in switches)
    # the first sections at the levels, the second ones 10 mV apart, clk side up
    for line in ("vstart00 start00 0 0.8000", "vstart01 start01 0 0.8050",
                 "vstart10 start10 0 0.9000", "vstart11 start11 0 0.8950"):
        assert line in circuit.splitlines()
    assert "vhold0 hold0 0 pwl(0 1.8 3.2000e-09 1.8 3.2600e-09 0)" in circuit
    assert "vhold1 hold1 0 pwl(0 1.8 8.0000e-09 1.8 8.0600e-09 0)" in circuit
    assert ".model hold_switch sw vt=0.9000 vh=0 ron=10 roff=1e+12" in circuit
    # the walks start from .ic alone
    assert "hold" not in dcc.duty_deck(["* models"], VDD, 0.5, [64], 10e-9, (0.8, 0.9))


def test_final_run_strobes_the_levels_own_comparator(tmp_path, monkeypatch):
    decks = []

    def run(text, folder, name="deck"):
        decks.append(text)
        raise RuntimeError("stop after the deck")
    monkeypatch.setattr(kit, "run", run)
    monkeypatch.setattr(dcc, "models", lambda corner=None, env=None, seed=None: (["* models"], VDD))
    with pytest.raises(RuntimeError, match="stop after the deck"):
        dcc_tb.final_run(tmp_path, dcc.check(blocks()), 67, corner="tt")
    text = decks[0]
    assert "clock_ffe.spice" in text
    for copy in ("bench_inv", "vstrobe", "xcmp", "cmp\n"):
        assert copy not in text.split(".control")[0], copy
    assert f"tran 1p {dcc_tb.FINAL_STOP:.4e}" in text


def test_bench_prints_its_figures(tmp_path, stand_ins, monkeypatch, capsys):
    monkeypatch.setattr(dcc_tb, "BUILD", tmp_path)
    assert dcc_tb.main(["tt", "40", "--seed", "3"]) == 0
    assert stand_ins["measure"] == (0.4, "tt", 3)
    printed = kit.figures(capsys.readouterr().out)
    assert printed["dcc_code"] == 68
    assert printed["duty_pct"] == pytest.approx(50.4, abs=1e-3)
    for name in ("duty_clkb_pct", "cmp_offset_mv", "avg_diff_mv", "avg_diff_model_mv", "dcc_cpu_s"):
        assert name in printed
