import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import zcal_mismatch  # noqa: E402

LIMITS = {"zout_pu_ohm": (45.0, 55.0), "zout_pd_ohm": (45.0, 55.0)}


def figures(zpu=30, zpd=30, zout_pu=50.0, zout_pd=50.0, pu_step=0.3, pd_step=0.4, timeout=0):
    return {"zpu_code": zpu, "zpd_code": zpd, "zout_pu_ohm": zout_pu, "zout_pd_ohm": zout_pd,
            "replica_pu_least_step_pct": pu_step, "replica_pd_least_step_pct": pd_step,
            "zpu_timeout": timeout, "zpd_timeout": 0, "cmp_offset_mv": 0.5, "zcal_cpu_s": 80.0}


def output(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


# statistics

def test_spread_known_answer():
    s = zcal_mismatch.spread([4, 6, 8], 0, 63)
    assert s["mean"] == pytest.approx(6.0)
    assert s["sigma"] == pytest.approx(2.0)
    assert s["low_margin"] == pytest.approx(3.0)
    assert s["high_margin"] == pytest.approx(28.5)
    assert (s["least"], s["most"]) == (4.0, 8.0)


def test_spread_is_the_same_in_either_order():
    values = [55, 50, 59, 53, 56]
    forward = zcal_mismatch.spread(values, 0, 63)
    assert zcal_mismatch.spread(values[::-1], 0, 63) == pytest.approx(forward)
    assert forward["high_margin"] < forward["low_margin"]


def test_spread_without_spread():
    s = zcal_mismatch.spread([6, 6, 6], 0, 63)
    assert s["sigma"] == 0 and s["low_margin"] == math.inf and s["high_margin"] == math.inf
    assert zcal_mismatch.spread([0, 0], 0, 63)["low_margin"] == 0.0


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [1.0, "x"], [1.0, None],
                                    [[1.0, 2.0], [3.0, 4.0]]])
def test_spread_refuses_garbled_samples(values):
    with pytest.raises(ValueError):
        zcal_mismatch.spread(values, 0, 63)


def test_spread_refuses_an_empty_range():
    with pytest.raises(ValueError):
        zcal_mismatch.spread([1, 2], 63, 0)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_least_step_picks_the_worst_sample_in_either_order(order):
    steps = {1: 0.30, 2: -0.007}
    samples = {seed: figures(pu_step=steps[seed]) for seed in order}
    least = zcal_mismatch.least_step(samples, "replica_pu_least_step_pct")
    assert least == {"least": -0.007, "seed": 2, "reversals": 1}


def summary_of(codes_pu, codes_pd, **extra):
    samples = {seed: figures(zpu=pu, zpd=pd, **extra)
               for seed, (pu, pd) in enumerate(zip(codes_pu, codes_pd), start=1)}
    return zcal_mismatch.summarize(samples, LIMITS)


def test_well_centred_codes_miss_nothing():
    summary = summary_of([30, 31, 32, 33], [28, 29, 30, 31])
    assert zcal_mismatch.misses(summary, LIMITS) == []


@pytest.mark.parametrize("codes, end", [([2, 4, 6, 8, 10], "code 0"), ([53, 55, 57, 59, 61], "code 63")])
def test_a_code_near_either_end_misses_at_that_end(codes, end):
    for pd in (codes, codes[::-1]):
        found = zcal_mismatch.misses(summary_of([30, 31, 32, 31, 30], pd), LIMITS)
        assert len(found) == 1
        assert found[0].startswith("zpd_code") and found[0].split(" to ")[1].startswith(end)


def test_a_factor_of_two_in_sigma_shows():
    # mean 6, sigma 1.58: 3.79 sigma to code 0 misses, the same codes at half the spread hold
    wide = summary_of([30] * 5, [4, 5, 6, 7, 8])
    assert wide["zpd_code"]["low_margin"] == pytest.approx(6 / math.sqrt(2.5))
    assert zcal_mismatch.misses(wide, LIMITS)
    narrow = summary_of([30] * 5, [5, 5.5, 6, 6.5, 7])
    assert zcal_mismatch.misses(narrow, LIMITS) == []


def test_time_out_and_impedance_outside_the_limits_miss():
    summary = summary_of([30, 31], [30, 31], timeout=1)
    assert zcal_mismatch.misses(summary, LIMITS) == ["2 samples timed out"]
    samples = {1: figures(zout_pd=44.9), 2: figures(zpu=31, zpd=31)}
    found = zcal_mismatch.misses(zcal_mismatch.summarize(samples, LIMITS), LIMITS)
    assert found == ["zout_pd_ohm spans 44.90 to 50.00, outside 45 to 55"]


def test_a_failed_or_incomplete_sample_fails_the_corner():
    with pytest.raises(ValueError, match="sample 2 failed"):
        zcal_mismatch.summarize({1: figures(), 2: None, 3: figures()}, LIMITS)
    short = figures()
    del short["zpd_code"]
    with pytest.raises(ValueError, match="no zpd_code"):
        zcal_mismatch.summarize({1: figures(), 2: short}, LIMITS)
    with pytest.raises(ValueError):
        zcal_mismatch.summarize({}, LIMITS)


# limits and output

def test_limits_come_from_the_locked_rows():
    assert zcal_mismatch.zout_limits() == LIMITS


def test_limits_without_the_rows_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "zout_pu"\nmin = 45\nmax = 55\n')
    with pytest.raises(RuntimeError, match="zout_pd"):
        zcal_mismatch.zout_limits(path)


def test_bench_output_reads_back():
    assert zcal_mismatch.sample_figures(output(figures(zpd=7))) == figures(zpd=7)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_bench_output_with_a_missing_or_garbled_figure_fails(damage):
    text = output(figures())
    text = text.replace("zpd_code = 30\n", "" if damage == "missing" else "zpd_code = lost\n")
    with pytest.raises(ValueError, match="zpd_code"):
        zcal_mismatch.sample_figures(text)


# runs

def fake(code, text):
    return lambda corner, seed: [sys.executable, "-c",
                                 f"import sys; sys.stdout.write({text!r}); sys.exit({code})"]


def test_a_run_that_exits_non_zero_is_a_failure(tmp_path):
    found, reason = zcal_mismatch.run_sample("ss", 1, tmp_path, fake(1, output(figures())))
    assert found is None and reason.startswith("the zcal bench exited with 1")


def test_a_killed_run_names_its_signal(tmp_path):
    def killed(corner, seed):
        return [sys.executable, "-c", "import os, signal; os.kill(os.getpid(), signal.SIGKILL)"]
    found, reason = zcal_mismatch.run_sample("ff", 2, tmp_path, killed)
    assert found is None and reason.startswith("the zcal bench was killed by signal 9 (SIGKILL)")


def test_a_run_that_prints_too_little_is_a_failure(tmp_path):
    found, reason = zcal_mismatch.run_sample("ff", 2, tmp_path, fake(0, "zpu_code = 10\n"))
    assert found is None and "no " in reason
    found, reason = zcal_mismatch.run_sample("ff", 3, tmp_path, fake(0, output(figures())))
    assert found == figures() and reason is None


def test_sweep_keeps_every_sample_and_a_failure_fails_the_record():
    def runner(corner, seed):
        if (corner, seed) == ("ff", 2):
            return None, "exit 1"
        return figures(zpu=30 + seed, zpd=29 + seed), None

    results = zcal_mismatch.sweep(["ss", "ff"], range(1, 4), 2, runner)
    assert sorted(results) == ["ff", "ss"] and sorted(results["ff"]) == [1, 2, 3]
    lines, passed = zcal_mismatch.report(results, LIMITS)
    text = "\n".join(lines)
    assert not passed
    assert "ff 2      run failed: exit 1" in text
    assert "ff: no statistics, sample 2 failed" in text
    assert "zpd_code_sigma_ss = 1.0000" in text


def test_sweep_that_holds_passes():
    results = zcal_mismatch.sweep(["ss"], range(1, 5), 3,
                                  lambda corner, seed: (figures(zpu=30 + seed % 2, zpd=30 - seed % 2), None))
    lines, passed = zcal_mismatch.report(results, LIMITS)
    assert passed and "zpu_code_mean_ss = 30.5000" in "\n".join(lines)
