#!/usr/bin/env python3
"""Impedance calibration over fixed-seed mismatch samples at the slow and fast corners.

python3 bench/zcal_mismatch.py [--jobs N] [--samples N] [--corners ss ff]
"""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import child, kit  # noqa: E402
from model import zcal  # noqa: E402

ROOT = kit.ROOT
BUILD = ROOT / "build" / "zcal_mismatch"
CORNERS = ("ss", "ff")
SAMPLES = 30
JOBS = 3
MARGIN_SIGMA = 4.0

CODE_FIGURES = ("zpu_code", "zpd_code")
OHM_FIGURES = ("zout_pu_ohm", "zout_pd_ohm")
STEP_FIGURES = ("replica_pu_least_step_pct", "replica_pd_least_step_pct")
TIMEOUT_FIGURES = ("zpu_timeout", "zpd_timeout")
FIGURES = (CODE_FIGURES + OHM_FIGURES + STEP_FIGURES + TIMEOUT_FIGURES
           + ("cmp_offset_mv", "zcal_cpu_s"))


# statistics

def spread(values, low, high):
    """Mean, sample standard deviation, extremes, and the distance from the mean to each
    end of [low, high] in standard deviations."""
    try:
        x = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the samples are not all numbers") from None
    if x.ndim != 1 or x.size < 2:
        raise ValueError(f"need two or more samples, got {x.size}")
    if not np.all(np.isfinite(x)):
        raise ValueError("a sample is not finite")
    if not low < high:
        raise ValueError(f"no range from {low} to {high}")
    mean = float(x.mean())
    sigma = float(x.std(ddof=1))

    def margin(distance):
        if sigma > 0:
            return distance / sigma
        return math.copysign(math.inf, distance) if distance else 0.0

    return dict(mean=mean, sigma=sigma, least=float(x.min()), most=float(x.max()),
                low_margin=margin(mean - low), high_margin=margin(high - mean))


def least_step(samples, name):
    """The least code step over the samples, {seed: figures}, with its seed and the count
    of samples whose steps reverse."""
    if not samples:
        raise ValueError("no samples")
    seed = min(samples, key=lambda s: (samples[s][name], s))
    reversed_count = sum(1 for figures in samples.values() if figures[name] <= 0)
    return dict(least=samples[seed][name], seed=seed, reversals=reversed_count)


def zout_limits(path=kit.LIMITS):
    """The specification's zout_pu and zout_pd limits from the locked limits file."""
    rows = {row.get("name"): row for row in kit.read_toml(path).get("spec", [])}
    limits = {}
    for figure in OHM_FIGURES:
        row = rows.get(figure.replace("_ohm", ""))
        if row is None or "min" not in row or "max" not in row:
            raise RuntimeError(f"{path}: no {figure.replace('_ohm', '')} row with min and max")
        limits[figure] = (float(row["min"]), float(row["max"]))
    return limits


def summarize(samples, limits):
    """Statistics of one corner's samples ({seed: figures}). A sample whose run failed
    (figures None) or that lacks a figure fails the corner."""
    if not samples:
        raise ValueError("no samples")
    failed = sorted(seed for seed, figures in samples.items() if figures is None)
    if failed:
        raise ValueError(f"sample {', '.join(str(s) for s in failed)} failed")
    for seed, figures in samples.items():
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise ValueError(f"sample {seed} has no {missing[0]}")
    summary = {}
    for name in CODE_FIGURES:
        summary[name] = spread([f[name] for f in samples.values()], 0, zcal.CODES - 1)
    for name in OHM_FIGURES:
        summary[name] = spread([f[name] for f in samples.values()], *limits[name])
    for name in STEP_FIGURES:
        summary[name] = least_step(samples, name)
    summary["timeouts"] = sum(1 for f in samples.values() if any(f[n] for n in TIMEOUT_FIGURES))
    summary["cpu_s"] = sum(f["zcal_cpu_s"] for f in samples.values())
    return summary


def misses(summary, limits, margin=MARGIN_SIGMA):
    """What one corner's summary misses: a code end held by fewer than margin standard
    deviations, a time-out, or an impedance outside the specification's limits."""
    found = []
    for name in CODE_FIGURES:
        for end, key in (("code 0", "low_margin"), (f"code {zcal.CODES - 1}", "high_margin")):
            if not summary[name][key] >= margin:
                found.append(f"{name} holds {summary[name][key]:.2f} sigma to {end}, "
                             f"not {margin:g}")
    if summary["timeouts"]:
        found.append(f"{summary['timeouts']} samples timed out")
    for name in OHM_FIGURES:
        low, high = limits[name]
        if summary[name]["least"] < low or summary[name]["most"] > high:
            found.append(f"{name} spans {summary[name]['least']:.2f} to {summary[name]['most']:.2f}, "
                         f"outside {low:g} to {high:g}")
    return found


# samples

def sample_figures(text):
    """The figures of one zcal bench run from its output; raises ValueError on a missing one."""
    found = kit.figures(text)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"no {missing[0]} in the bench's output")
    return {name: found[name] for name in FIGURES}


def bench_command(corner, seed):
    return [sys.executable, str(ROOT / "bench" / "zcal_tb.py"), corner, "--seed", str(seed)]


def run_sample(corner, seed, folder=BUILD, command=bench_command):
    """One zcal bench run; returns (figures, None), or (None, reason) when it failed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{corner}_seed{seed}.log"
    with open(log, "w") as handle:
        done = subprocess.run(command(corner, seed), cwd=ROOT, stdout=subprocess.PIPE,
                              stderr=handle, text=True)
    (folder / f"{corner}_seed{seed}.txt").write_text(done.stdout)
    if done.returncode != 0:
        return None, f"{child.exit_cause('the zcal bench', done.returncode)}, see {log}"
    try:
        return sample_figures(done.stdout), None
    except ValueError as error:
        return None, str(error)


def sweep(corners, seeds, jobs, runner):
    """Every sample of every corner through runner(corner, seed), jobs at a time, as
    {corner: {seed: (figures, reason)}}."""
    if jobs < 1:
        raise ValueError("jobs must be 1 or more")
    work = [(corner, seed) for corner in corners for seed in seeds]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda job: runner(*job), work))
    out = {corner: {} for corner in corners}
    for (corner, seed), result in zip(work, results):
        out[corner][seed] = result
    return out


# record

def sample_lines(corner, results):
    lines = [f"{'sample':<10}{'zpu':>5}{'zpd':>5}{'zout_pu':>10}{'zout_pd':>10}"
             f"{'pu step':>10}{'pd step':>10}{'offset':>9}{'time-out':>10}"]
    for seed, (figures, reason) in sorted(results.items()):
        name = f"{corner} {seed}"
        if figures is None:
            lines.append(f"{name:<10}run failed: {reason}")
            continue
        timeout = "yes" if any(figures[n] for n in TIMEOUT_FIGURES) else "no"
        lines.append(f"{name:<10}{figures['zpu_code']:>5.0f}{figures['zpd_code']:>5.0f}"
                     f"{figures['zout_pu_ohm']:>10.2f}{figures['zout_pd_ohm']:>10.2f}"
                     f"{figures['replica_pu_least_step_pct']:>9.3f}%"
                     f"{figures['replica_pd_least_step_pct']:>9.3f}%"
                     f"{figures['cmp_offset_mv']:>6.2f} mV{timeout:>10}")
    return lines


def summary_lines(corner, summary):
    lines = [f"{'figure':<14}{'mean':>8}{'sigma':>8}{'least':>8}{'most':>8}"
             f"{'sd to low end':>15}{'sd to high end':>16}"]
    for name in CODE_FIGURES + OHM_FIGURES:
        s = summary[name]
        lines.append(f"{name:<14}{s['mean']:>8.2f}{s['sigma']:>8.3f}{s['least']:>8.2f}{s['most']:>8.2f}"
                     f"{s['low_margin']:>15.2f}{s['high_margin']:>16.2f}")
    for name in STEP_FIGURES:
        s = summary[name]
        lines.append(f"{name}: least {s['least']:.3f}% (sample {s['seed']}), "
                     f"{s['reversals']} samples with a reversing step")
    lines.append(f"samples timed out: {summary['timeouts']}, bench CPU {summary['cpu_s']:.0f} s")
    for name in CODE_FIGURES + OHM_FIGURES:
        for key in ("mean", "sigma", "low_margin", "high_margin"):
            lines.append(f"{name}_{key}_{corner} = {summary[name][key]:.4f}")
    for name in STEP_FIGURES:
        lines.append(f"{name}_{corner} = {summary[name]['least']:.4f}")
    return lines


def report(results, limits, margin=MARGIN_SIGMA):
    """The record's lines and whether every corner ran and held."""
    lines, passed = [], True
    for corner, samples in results.items():
        lines += ["", f"{corner}, {len(samples)} samples"] + sample_lines(corner, samples)
        try:
            summary = summarize({seed: figures for seed, (figures, _) in samples.items()}, limits)
        except ValueError as error:
            lines.append(f"{corner}: no statistics, {error}")
            passed = False
            continue
        lines += [""] + summary_lines(corner, summary)
        for miss in misses(summary, limits, margin):
            lines.append(f"{corner} misses: {miss}")
            passed = False
    return lines, passed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=sorted(kit.CORNERS))
    args = parser.parse_args()
    if args.jobs < 1 or args.samples < 2:
        parser.error("one job or more and two samples or more")
    limits = zout_limits()
    seeds = range(1, args.samples + 1)
    print(f"zcal bench (schematic) at {' and '.join(args.corners)}, mismatch seeds 1 to {args.samples}, "
          f"{args.jobs} runs at a time")
    print(f"replica of {zcal.REPLICA_UNITS} unit slices on a {zcal.RBENCH:g} ohm bench resistor, "
          f"each code end held to {MARGIN_SIGMA:g} sigma")
    results = sweep(args.corners, seeds, args.jobs, run_sample)
    lines, passed = report(results, limits)
    print("\n".join(lines))
    print()
    print("every code end held, no time-out, zout inside the specification's limits: "
          + ("holds" if passed else "misses"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
