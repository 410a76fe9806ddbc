import math

import numpy as np
import pytest

from bench import logic_run, zcal_settle
from model import zcal

VDD = 1.71
PERIOD = zcal_settle.PERIOD
CIN_OLD = 0.8535
STEP = 3.1e-3
REF = 0.855
KICKBACK = 8e-3
STROBE_DELAY = 90e-12
STROBE_EDGE = 100e-12
INTERVAL = 10


def exponential(tau, step=STEP, count=12):
    """Strobe times after a change at 0 and an input settling from 0 by step."""
    times = PERIOD * np.arange(1, count + 1)
    return times, step * (1 - np.exp(-times / tau))


def strobe_wave(time, vdd=VDD):
    """ck78 strobe at the comparator, each rising edge STROBE_DELAY after the bench's clock edge."""
    phase = (time - zcal_settle.clock_edge(0) - STROBE_DELAY) % PERIOD
    rising = np.clip(phase / STROBE_EDGE, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / STROBE_EDGE, 0, 1)
    return vdd * (rising - falling)


def synthetic_run(folder, tau, step=STEP, interval=INTERVAL, ripple=0.0, pattern=(1, 0), drift=0.0):
    """Log and waves of a run whose input settles as one exponential after the change.
    The comparator repeats pattern, one decision a ck78 cycle, and the input carries
    ripple on cycles that follow a 1 and drift volts a cycle from the change on."""
    stop = zcal_settle.clock_edge(zcal_settle.sampled_edges(interval)[-1]) + PERIOD / 2
    time = np.arange(0, stop, 10e-12) + 1e-12
    since = np.maximum(time - zcal_settle.change_time(), 0)
    cycle = np.floor((time - zcal_settle.clock_edge(0)) / PERIOD).astype(int)
    bits = np.array(pattern)[cycle % len(pattern)]
    cin = CIN_OLD + KICKBACK + step * (1 - np.exp(-since / tau)) + ripple * bits + drift * since / PERIOD
    ref = np.full_like(time, REF + KICKBACK / 2)

    # each decision shows 2 ns after its strobe and holds to the next one
    decided = np.floor((time - zcal_settle.clock_edge(0) - STROBE_DELAY - 2e-9) / PERIOD).astype(int)
    zcmp = VDD * np.array(pattern)[decided % len(pattern)]

    columns = [time, cin, time, ref, time, strobe_wave(time), time, zcmp]
    waves = folder / "waves.txt"
    np.savetxt(waves, np.column_stack(columns), fmt="%.12e")
    log = (f"cin_old = {CIN_OLD:.9e}\nref_old = {REF:.9e}\n"
           f"cin_new = {CIN_OLD + step:.9e}\n")
    return log, waves


def remaining(edge, tau):
    """Share of the step still to go at the strobe of a clock edge."""
    strobe = zcal_settle.clock_edge(edge) + STROBE_DELAY + 0.1 * STROBE_EDGE
    return math.exp(-(strobe - zcal_settle.change_time()) / tau)


def final_edge(interval=INTERVAL, period=1):
    """Last sampled edge at the deciding strobe's place in a pattern of period, whose strobe
    gives the settled value."""
    deciding = zcal_settle.deciding_edge(interval)
    return max(k for k in zcal_settle.sampled_edges(interval) if (k - deciding) % period == 0)


def expected_error(tau, interval=INTERVAL, period=1):
    """Remaining share at the deciding strobe against the settled value."""
    return remaining(zcal_settle.deciding_edge(interval), tau) - remaining(final_edge(interval, period), tau)


# error and time constant known answers

def test_interval_is_the_reset_value_of_the_logic():
    assert zcal_settle.INTERVAL == logic_run.INTERVALS["zcal"]
    assert zcal_settle.deciding_edge() - zcal_settle.WARMUP_CYCLES == zcal_settle.INTERVAL - 3


@pytest.mark.parametrize("tau, share", [(17e-9, math.exp(-89.6 / 17)), (34e-9, math.exp(-89.6 / 34))])
def test_error_at_the_deciding_strobe(tau, share):
    step = 5e-3
    value = step * (1 - math.exp(-89.6e-9 / tau))
    assert zcal_settle.settle_error(value, step, step) == pytest.approx(share, rel=1e-9)


def test_error_sign_follows_the_step():
    # short of a falling step is still a positive share, and an overshoot a negative one
    assert zcal_settle.settle_error(-0.9e-3, -1e-3, -1e-3) == pytest.approx(0.1)
    assert zcal_settle.settle_error(-1.1e-3, -1e-3, -1e-3) == pytest.approx(-0.1)
    assert zcal_settle.settle_error(0.9e-3, 1e-3, -1e-3) == pytest.approx(-0.1)
    with pytest.raises(ValueError):
        zcal_settle.settle_error(0.9e-3, 1e-3, 0.0)
    with pytest.raises(ValueError):
        zcal_settle.settle_error(float("nan"), 1e-3, 1e-3)


@pytest.mark.parametrize("tau", [12e-9, 17e-9, 34e-9])
@pytest.mark.parametrize("step", [STEP, -STEP, 65e-3])
def test_tau_of_a_known_exponential(tau, step):
    times, values = exponential(tau, step, count=40)
    assert zcal_settle.fit_tau(times, values, step, step) == pytest.approx(tau, rel=1e-9)


def test_tau_from_two_strobes():
    # a fast input leaves two strobes inside the span at most
    times, values = exponential(8e-9)
    assert zcal_settle.fit_tau(times, values, STEP, STEP) == pytest.approx(8e-9, rel=1e-9)
    times, values = exponential(3e-9)
    with pytest.raises(ValueError, match="two or more"):
        zcal_settle.fit_tau(times, values, STEP, STEP)


def test_tau_refuses_a_wrong_sign_or_no_settling():
    times, values = exponential(17e-9)
    with pytest.raises(ValueError, match="wrong sign"):
        zcal_settle.fit_tau(times, values, STEP, -STEP)
    with pytest.raises(ValueError):
        zcal_settle.fit_tau(times, np.zeros_like(values), STEP, STEP)
    with pytest.raises(ValueError):
        zcal_settle.fit_tau(times[:-1], values, STEP, STEP)


# settledness under a decision pattern

def pattern_samples(pattern, ripple=30e-6, drift=0.0, count=24):
    bits = np.array(pattern)[np.arange(count) % len(pattern)]
    return 1e-3 + ripple * bits + drift * np.arange(count), bits


@pytest.mark.parametrize("pattern, period", [((1,), 1), ((0,), 1), ((1, 0), 2), ((1, 1, 0), 3),
                                             ((1, 0, 0), 3), ((1, 1, 1, 0), 4), ((1, 0, 1, 1, 0), 5)])
def test_a_repeating_pattern_settles_at_its_period(pattern, period):
    # 30 uV of kickback is 1% of the step, ten times the settled share
    samples, bits = pattern_samples(pattern)
    for deciding in (5, 6, 7, 8):
        last, found = zcal_settle.settled_strobe(samples, bits, STEP, deciding)
        assert found == period
        assert (last - deciding) % period == 0 and last > samples.size - 1 - period
        assert samples[last] == samples[deciding]


def test_period_is_the_shortest_whatever_the_order():
    for bits, period in [((1, 0) * 6, 2), ((1, 1, 1, 0) * 3, 4), ((1, 1, 0) * 4, 3), ((0,) * 12, 1)]:
        assert zcal_settle.pattern_period(bits, 6) == period
        assert zcal_settle.pattern_period(bits[::-1], 6) == period
    assert zcal_settle.pattern_period((1, 1, 1, 1, 1, 1, 0) + (1,) * 5, 6) is None
    assert zcal_settle.pattern_period((1, 0, 0, 0, 0, 0, 0) * 2, 7) == 7


@pytest.mark.parametrize("pattern", [(1,), (1, 0), (1, 1, 0), (1, 1, 1, 0)])
def test_a_drift_under_the_pattern_is_refused(pattern):
    # 0.15% of the step over four strobes is refused and half of it passes, at every period
    lag = max(len(pattern), 2)
    for drift, moving in [(0.0015 * STEP / lag, True), (0.00075 * STEP / lag, False)]:
        for sign in (1, -1):
            samples, bits = pattern_samples(pattern, drift=sign * drift)
            if moving:
                with pytest.raises(zcal_settle.NotSettled, match="still differ") as refused:
                    zcal_settle.settled_strobe(samples, bits, STEP, 8)
                assert refused.value.spread == pytest.approx(0.0015, rel=1e-6)
            else:
                assert zcal_settle.settled_strobe(samples, bits, STEP, 8)[1] == len(pattern)


def test_a_slow_drift_under_a_period_four_ripple_is_refused():
    samples, bits = pattern_samples((1, 1, 1, 0), drift=1e-6)
    with pytest.raises(zcal_settle.NotSettled, match="period of 4"):
        zcal_settle.settled_strobe(samples, bits, STEP, 8)


@pytest.mark.parametrize("where", [-1, -4])
def test_the_largest_difference_is_taken_wherever_it_lies(where):
    samples, bits = pattern_samples((1, 1, 1, 0))
    samples[where] += 4e-6
    with pytest.raises(zcal_settle.NotSettled) as refused:
        zcal_settle.settled_strobe(samples, bits, STEP, 8)
    assert refused.value.spread == pytest.approx(4e-6 / STEP, rel=1e-6)
    samples[where] -= 2e-6
    assert zcal_settle.settled_strobe(samples, bits, STEP, 8)[1] == 4


def test_decisions_with_no_period_in_the_window_are_refused():
    samples, _ = pattern_samples((1,))
    bits = np.array([1, 1, 0, 1, 1, 1, 1, 1, 0, 1, 1, 0] * 2)
    with pytest.raises(zcal_settle.NotSettled, match="no period"):
        zcal_settle.settled_strobe(samples, bits, STEP, 8)


def test_garbled_or_short_settling_input_fails():
    samples, bits = pattern_samples((1, 0))
    with pytest.raises(ValueError, match="too short"):
        zcal_settle.settled_strobe(samples, bits, STEP, samples.size - 12)
    with pytest.raises(ValueError, match="too short"):
        zcal_settle.settled_strobe(samples[:12], bits[:12], STEP, 0)
    with pytest.raises(ValueError):
        zcal_settle.settled_strobe(samples, bits[:-1], STEP, 8)
    with pytest.raises(ValueError):
        zcal_settle.settled_strobe(samples, bits, 0.0, 8)
    broken = samples.copy()
    broken[-3] = np.nan
    with pytest.raises(ValueError):
        zcal_settle.settled_strobe(broken, bits, STEP, 8)
    garbled = bits.copy()
    garbled[-2] = 2
    with pytest.raises(ValueError, match="0 and 1"):
        zcal_settle.settled_strobe(samples, garbled, STEP, 8)
    with pytest.raises(ValueError, match="cannot show"):
        zcal_settle.pattern_period((1, 0, 1), 2)


def test_decisions_are_read_after_each_strobe():
    time = np.arange(0, 40e-9, 10e-12)
    strobes = np.array([1e-9, 1e-9 + PERIOD, 1e-9 + 2 * PERIOD])
    zcmp = np.where((time > 3e-9) & (time < 3e-9 + PERIOD), VDD, 0.0)
    assert list(zcal_settle.decisions(time, zcmp, strobes, VDD)) == [1, 0, 0]
    assert list(zcal_settle.decisions(time, VDD - zcmp, strobes, VDD)) == [0, 1, 1]
    with pytest.raises(ValueError, match="unresolved"):
        zcal_settle.decisions(time, np.full_like(time, VDD / 2), strobes, VDD)
    with pytest.raises(ValueError):
        zcal_settle.decisions(time, zcmp, strobes + PERIOD, VDD)


# waveform reading

def test_value_at_interpolates_inside_the_data():
    time = np.linspace(0, 10e-9, 11)
    values = 0.1 * time / 1e-9
    assert zcal_settle.value_at(time, values, [2.5e-9, 7.25e-9]) == pytest.approx([0.25, 0.725])
    with pytest.raises(ValueError):
        zcal_settle.value_at(time, values, [11e-9])
    with pytest.raises(ValueError):
        zcal_settle.value_at(time[::-1], values, [2e-9])
    with pytest.raises(ValueError):
        zcal_settle.value_at(time, values[:-1], [2e-9])
    broken = values.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        zcal_settle.value_at(time, broken, [2e-9])


def test_strobe_edge_is_the_rising_one_after_the_clock():
    time = np.arange(0, 60e-9, 1e-12)
    wave = strobe_wave(time)
    for k in (0, 3):
        clock = zcal_settle.clock_edge(k)
        expected = clock + STROBE_DELAY + 0.1 * STROBE_EDGE
        assert zcal_settle.strobe_edge(time, wave, 0.1 * VDD, clock) == pytest.approx(expected, abs=1e-14)
    # on the inverted strobe the edge found is half a period later, as falling edges never count
    assert zcal_settle.strobe_edge(time, VDD - wave, 0.1 * VDD, zcal_settle.clock_edge(1)) == pytest.approx(
        zcal_settle.clock_edge(1) + STROBE_DELAY + PERIOD / 2 + 0.1 * STROBE_EDGE, abs=1e-14)
    with pytest.raises(ValueError, match="no rising strobe"):
        zcal_settle.strobe_edge(time, np.zeros_like(time), 0.1 * VDD, zcal_settle.clock_edge(1))


# figures of a whole run

@pytest.mark.parametrize("tau, step", [(11e-9, STEP), (17e-9, -STEP), (22e-9, STEP), (17e-9, 65e-3)])
def test_step_figures_of_a_known_run(tmp_path, tau, step):
    log, waves = synthetic_run(tmp_path, tau, step)
    f = zcal_settle.step_figures(log, waves, VDD, INTERVAL)
    assert f["tau"] == pytest.approx(tau, rel=0.01)
    assert f["step"] == pytest.approx(step, rel=1e-6)
    assert f["strobe_time"] == pytest.approx(7 * PERIOD - zcal_settle.CLOCK_TO_Q + STROBE_DELAY
                                             + 0.1 * STROBE_EDGE, abs=1e-12)
    last = final_edge(INTERVAL, 2)
    assert f["period"] == 2
    assert f["error"] == pytest.approx(expected_error(tau, period=2), abs=1e-6)
    assert f["kickback_cin"] == pytest.approx(KICKBACK - step * remaining(last, tau), abs=1e-9)
    assert f["kickback_ref"] == pytest.approx(KICKBACK / 2, abs=1e-9)


@pytest.mark.parametrize("pattern", [(1,), (1, 0), (0, 1, 1), (1, 1, 1, 0)])
def test_a_comparator_pattern_still_settles(tmp_path, pattern):
    # 30 uV after every 1 is 1% of the step, so strobes out of phase never agree
    ripple = 30e-6
    f = zcal_settle.step_figures(*synthetic_run(tmp_path, 12e-9, ripple=ripple, pattern=pattern),
                                 VDD, INTERVAL)
    period = len(pattern)
    last = final_edge(INTERVAL, period)
    assert f["period"] == period
    assert f["error"] == pytest.approx(expected_error(12e-9, period=period), abs=1e-6)
    assert f["kickback_cin"] == pytest.approx(KICKBACK + ripple * pattern[last % period]
                                              - STEP * remaining(last, 12e-9), abs=1e-9)
    # the fit takes every phase, so the ripple bends it a little
    assert f["tau"] == pytest.approx(12e-9, rel=0.2)


def test_a_drifting_run_under_a_pattern_fails(tmp_path):
    run = synthetic_run(tmp_path, 12e-9, ripple=30e-6, pattern=(1, 1, 1, 0), drift=1.5e-6)
    with pytest.raises(zcal_settle.NotSettled, match="period of 4"):
        zcal_settle.step_figures(*run, VDD, INTERVAL)


def test_twice_the_time_constant_misses_the_limit(tmp_path):
    fast = zcal_settle.step_figures(*synthetic_run(tmp_path, 11e-9), VDD, INTERVAL)
    slow = zcal_settle.step_figures(*synthetic_run(tmp_path, 22e-9), VDD, INTERVAL)
    assert 100 * fast["error"] < 0.05 < zcal_settle.ERROR_LIMIT_PCT < 100 * slow["error"]


def test_a_run_too_short_to_settle_fails(tmp_path):
    # 60 ns leaves 0.9% of the step at the last strobe, moving 0.5% over two strobes
    with pytest.raises(zcal_settle.NotSettled, match="too short"):
        zcal_settle.step_figures(*synthetic_run(tmp_path, 60e-9), VDD, INTERVAL)


def test_a_shorter_interval_reads_an_earlier_strobe(tmp_path):
    f = zcal_settle.step_figures(*synthetic_run(tmp_path, 17e-9, interval=4), VDD, interval=4)
    assert f["error"] == pytest.approx(expected_error(17e-9, interval=4, period=2), abs=1e-6)
    assert f["error"] > 0.4
    with pytest.raises(ValueError):
        zcal_settle.deciding_edge(3)


def test_missing_or_garbled_runs_fail(tmp_path):
    log, waves = synthetic_run(tmp_path, 17e-9)
    with pytest.raises(FileNotFoundError):
        zcal_settle.step_figures(log, tmp_path / "none.txt", VDD)
    for name in ("cin_old", "cin_new", "ref_old"):
        cut = "\n".join(line for line in log.splitlines() if not line.startswith(name))
        with pytest.raises(RuntimeError, match=name):
            zcal_settle.step_figures(cut, waves, VDD)
    with pytest.raises(RuntimeError, match="rails"):
        zcal_settle.step_figures(log.replace(f"cin_new = {CIN_OLD + STEP:.9e}", "cin_new = 2.5"), waves, VDD)

    text = waves.read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(text[:100] + ["1.0e-9 0.85 1.0e-9 nan-ish 1.0e-9 0.0 1.0e-9 0.0"]
                                  + text[100:]))
    with pytest.raises(ValueError):
        zcal_settle.step_figures(log, garbled, VDD)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(text[:len(text) // 2]))
    with pytest.raises(ValueError):
        zcal_settle.step_figures(log, short, VDD)
    columns = tmp_path / "columns.txt"
    columns.write_text("\n".join(" ".join(line.split()[:6]) for line in text))
    with pytest.raises(ValueError):
        zcal_settle.step_figures(log, columns, VDD)
    stuck = tmp_path / "stuck.txt"
    stuck.write_text("\n".join(" ".join(line.split()[:7] + [f"{VDD / 2:.4f}"]) for line in text))
    with pytest.raises(ValueError, match="unresolved"):
        zcal_settle.step_figures(log, stuck, VDD)


# codes of each step

SS_STEPS = {"pu": ((0, 48, 32), (0, 49, 32)), "switch": ((0, 49, 32), (1, 49, 32)),
            "pd": ((1, 49, 52), (1, 49, 53))}


def test_stop_code_follows_the_search_from_mid_scale():
    rising = np.linspace(0.7, 1.0, zcal.CODES)
    # crossing above mid-scale: the search climbs and stops on the first code past
    ref = (rising[49] + rising[48]) / 2
    assert zcal_settle.stop_code(rising, ref) == (49, 48)
    assert zcal_settle.stop_code(rising[::-1], ref) == (14, 15)
    # crossing below mid-scale: the search falls and stops on the first code past
    ref = (rising[27] + rising[26]) / 2
    assert zcal_settle.stop_code(rising, ref) == (26, 27)
    assert zcal_settle.stop_code(rising[::-1], ref) == (37, 36)


def test_stop_code_needs_one_crossing():
    rising = np.linspace(0.7, 1.0, zcal.CODES)
    with pytest.raises(ValueError, match="0 times"):
        zcal_settle.stop_code(rising, 1.2)
    bent = np.concatenate([rising[:32], rising[31::-1]])
    with pytest.raises(ValueError, match="2 times"):
        zcal_settle.stop_code(bent, 0.8)
    with pytest.raises(ValueError):
        zcal_settle.stop_code(rising[:-1], 0.855)
    broken = rising.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        zcal_settle.stop_code(broken, 0.855)


def test_steps_from_operating_points():
    # with the pull-up sweep flat at the common pair, the internal node at any pull-up
    # code is the pull-down sweep itself
    zq = np.linspace(0.70, 1.00, zcal.CODES)
    node_pd = np.linspace(1.05, 0.75, zcal.CODES)
    blocks = zcal.Blocks(vdd=VDD, rbench=zcal.RBENCH, zq=zq, ref=np.full(zcal.CODES, 0.855),
                         node_pd=node_pd, node_pu=np.full(zcal.CODES, node_pd[zcal.MID]))
    pu = int(np.argmax(zq > 0.855))
    pd = int(np.argmax(node_pd < 0.855))
    assert pu > zcal.MID and pd > zcal.MID
    assert zcal_settle.steps(blocks) == {
        "pu": ((0, pu - 1, 32), (0, pu, 32)), "switch": ((0, pu, 32), (1, pu, 32)),
        "pd": ((1, pu, pd - 1), (1, pu, pd))}


# verdict and deck

def fake_figures(errors, unsettled=()):
    """run_step stand-in giving each step its error in turn; a step named in unsettled
    is still moving at the end of its run."""
    queue = list(errors)

    def run_step(before, after, corner, interval, folder):
        error = queue.pop(0)
        name = next(name for name, states in SS_STEPS.items() if states == (before, after))
        if name in unsettled:
            raise zcal_settle.NotSettled("still moving", 0.004)
        return dict(step=STEP, strobe_time=89e-9, error=error / 100, period=4, tau=17e-9,
                    kickback_cin=KICKBACK, kickback_ref=KICKBACK - 0.2e-3, time_points=5000,
                    iterations=17000)
    return run_step


@pytest.fixture
def ss_codes(monkeypatch):
    monkeypatch.setattr(zcal_settle, "corner_steps", lambda corner: SS_STEPS)


@pytest.mark.parametrize("errors, code, worst", [
    ((0.6, 0.4, 0.5), 0, "0.600"), ((0.4, 0.5, 0.6), 0, "0.600"),
    ((0.6, 1.5, 0.2), 1, "1.500"), ((0.2, 0.6, -1.5), 1, "1.500"), ((-1.5, 0.6, 0.2), 1, "1.500")])
def test_verdict_takes_the_worst_step(monkeypatch, capsys, ss_codes, errors, code, worst):
    monkeypatch.setattr(zcal_settle, "run_step", fake_figures(errors))
    assert zcal_settle.main(["ss"]) == code
    out = capsys.readouterr().out
    assert f"settle_error_pct_worst_ss = {worst}" in out
    assert out.splitlines()[-1].startswith("PASS" if code == 0 else "FAIL")
    assert all(f"settle_error_pct_{name}_ss = " in out for name in ("pu", "switch", "pd"))
    assert "kickback_difference_mv_pu_ss = 0.200" in out
    assert "decision_period_switch_ss = 4" in out
    assert "codes_pu_ss = 48 32 to 49 32" in out


@pytest.mark.parametrize("corners", [["ss", "ss_cold"], ["ss_cold", "ss"]])
def test_each_corner_keeps_its_verdict(monkeypatch, capsys, ss_codes, corners):
    errors = {"ss": (0.6, 0.4, 0.5), "ss_cold": (0.2, 2.5, 0.3)}
    monkeypatch.setattr(zcal_settle, "run_step",
                        fake_figures(errors[corners[0]] + errors[corners[1]]))
    assert zcal_settle.main(corners) == 1
    verdicts = [line for line in capsys.readouterr().out.splitlines() if line.startswith(("PASS", "FAIL"))]
    assert len(verdicts) == 2
    assert {line.split(", ")[-2]: line[:4] for line in verdicts} == {"ss": "PASS", "ss_cold": "FAIL"}


def test_a_step_still_moving_fails_its_corner(monkeypatch, capsys, ss_codes):
    monkeypatch.setattr(zcal_settle, "run_step", fake_figures((0.2, 0.3, 0.2), unsettled=("switch",)))
    assert zcal_settle.main(["ss_cold"]) == 1
    out = capsys.readouterr().out
    assert "unsettled_pct_switch_ss_cold = 0.400" in out
    assert "settle_error_pct_pd_ss_cold = 0.200" in out
    assert out.splitlines()[-1].startswith("FAIL") and "switch step" in out.splitlines()[-1]


def test_an_unknown_corner_is_refused(monkeypatch, ss_codes):
    monkeypatch.setattr(zcal_settle, "run_step", fake_figures((0.1, 0.1, 0.1)))
    with pytest.raises(SystemExit):
        zcal_settle.main(["ss_warm"])


def test_deck_steps_one_code_at_a_clock_edge():
    text = zcal_settle.deck(["* models"], VDD, *SS_STEPS["pu"])
    assert "set num_threads=1" in text and "v(xzcal.cin)" in text
    when = f"{zcal_settle.change_time():.5e}"
    moving = []
    for line in text.splitlines():
        if line.startswith("vzpub"):
            points = line.split("pwl(")[1].rstrip(")").split()
            if points[-1] != points[1]:
                moving.append(line)
    # 48 to 49 sets bit 0 alone, and zpub is active low
    assert [line.split()[0] for line in moving] == ["vzpub0"]
    assert f"{when} 1.7100" in moving[0] and moving[0].endswith(" 0.0000)")
    switch = zcal_settle.deck(["* models"], VDD, *SS_STEPS["switch"])
    assert "vzsel zsel_src 0 dc 0.0000" in switch and "vzselb zselb_src 0 dc 1.7100" in switch


@pytest.mark.long
@pytest.mark.parametrize("corner", ["ss", "ss_cold"])
def test_pull_up_step_settles(tmp_path, corner):
    before, after = zcal_settle.corner_steps(corner)["pu"]
    f = zcal_settle.run_step(before, after, corner, folder=tmp_path / "pu")
    print({name: f[name] for name in ("step", "error", "tau", "strobe_time")})
    assert 1e-3 < f["step"] < 10e-3
    assert 10e-9 < f["tau"] < 30e-9
    assert abs(f["error"]) < zcal_settle.ERROR_LIMIT_PCT / 100
    assert f["iterations"] > 0
