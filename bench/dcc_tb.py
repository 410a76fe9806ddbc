#!/usr/bin/env python3
"""Duty at the final mux clock pins after the DCC loop closes on the model.

python3 bench/dcc_tb.py                                   (as the signoff command bench)
python3 bench/dcc_tb.py tt 40 [--seed N] [--folder DIR]   (on the kit at a corner)
"""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import clock_tb, cmp_tb, kit, logic_run, measure  # noqa: E402
from model import dcc  # noqa: E402

ROOT = kit.ROOT
BUILD = ROOT / "build" / "dcc"
PERIOD = dcc.PERIOD
STROBE_PERIOD = cmp_tb.PERIOD
STROBE_EDGE = cmp_tb.EDGE
FIRST_STROBE = 2e-9

# final run at the found code. The averagers are held at the levels where the model has
# them settle until the clock path runs, the first sections to HOLD_RELEASE[0] and the
# second ones to HOLD_RELEASE[1] (dcc.held_averagers), and their settled difference comes
# from a fit of the decay past FIT_START. A plain start kicked avp - avn by some 60 mV,
# which took a run to 36 ns to fit away. Held at the model's levels they drift by the
# model's error alone, under a mV, too little to fix a time constant, so the second
# sections start HOLD_OFFSET apart: a known step whose decay the fit follows. Against a
# fit of the same run to 80 ns, one to 30 ns came within 0.05 mV at ss and 40% and
# 0.46 mV at tt and 50%, one to 26 ns within 1.3 mV.
HOLD_RELEASE = (4 * PERIOD, 10 * PERIOD)
HOLD_OFFSET = 10e-3
FIT_START = 11 * PERIOD
FINAL_STOP = 30e-9
DUTY_PERIODS = 10
TAUS = np.geomspace(1e-9, 200e-9, 700)
AGREEMENT_MV = 5.0


def strobe_lines(vdd):
    """ck78 strobe through two kit inverters from a 50 ohm source, for decks without the
    dividers."""
    return ["", "* ck78 strobe", cmp_tb.BENCH_CELLS, f"vcmp vcmp 0 {vdd}",
            f"vstrobe strobe_src 0 pulse(0 {vdd} {FIRST_STROBE - 2 * STROBE_EDGE:.4e} "
            f"{STROBE_EDGE:.1e} {STROBE_EDGE:.1e} {STROBE_PERIOD / 2 - STROBE_EDGE:.4e} "
            f"{STROBE_PERIOD:.4e})",
            f"rstrobe strobe_src strobe_in {cmp_tb.SOURCE_OHMS}",
            "xbuf1 strobe_in strobe_b vcmp 0 bench_inv wn=0.42",
            "xbuf2 strobe_b strobe vcmp 0 bench_inv wn=1",
            "cw_strobe strobe 0 5f"]


def window_means(time, values, start, window, step):
    """Means of a waveform over windows of one length, one every step from start on;
    returns the window centres and means."""
    time = np.asarray(time, float)
    count = int(math.floor((time[-1] - start - window) / step + 1e-6)) + 1
    starts = start + step * np.arange(max(count, 0))
    # a window that ends on the last sample can land a rounding error past it
    starts = starts[starts + window <= time[-1]]
    if starts.size < 1:
        raise ValueError(f"no window of {window:.4g} s after {start:.4g} s")
    means = np.array([dcc.period_mean(time, values, s, s + window) for s in starts])
    return starts + window / 2, means


def settled(time, values, start, window=STROBE_PERIOD, step=PERIOD, taus=TAUS, reach=1e-3):
    """Final value of a waveform that settles as one exponential under a periodic ripple.

    Window means over a whole ripple period are fitted with a + b exp(-t / tau), tau from
    a grid and a and b by least squares. Returns a, tau and the fit's rms error. Raises
    when fewer than six windows fit, or when tau ends on the grid's long end and a lies
    more than reach beyond the last window, as the data then fix no time constant.
    """
    centers, means = window_means(time, values, start, window, step)
    if centers.size < 6:
        raise ValueError(f"{centers.size} windows after {start:.4g} s, six or more are needed")
    best = None
    for tau in taus:
        basis = np.column_stack([np.ones_like(centers), np.exp(-(centers - centers[0]) / tau)])
        coefficients = np.linalg.lstsq(basis, means, rcond=None)[0]
        error = float(np.sum((basis @ coefficients - means) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, coefficients)
    error, tau, (final, _) = best
    if tau == taus[-1] and abs(final - means[-1]) > reach:
        raise ValueError(f"the decay is too slow for a time constant inside {taus[-1]:.3g} s")
    return float(final), float(tau), math.sqrt(error / centers.size)


def final_figures(time, waves, vdd, stop):
    """Duty of clk and clkb over the last DUTY_PERIODS periods before stop, and the settled
    avp - avn in volts with its time constant and fit error."""
    out = {}
    for name in ("clk", "clkb"):
        out[f"duty_{name}"] = measure.high_fraction(time, waves[name], vdd / 2,
                                                    stop - DUTY_PERIODS * PERIOD, stop)
    difference, tau, error = settled(time, waves["avp"] - waves["avn"], FIT_START)
    out.update(difference=difference, tau=tau, fit_error=error)
    return out


def final_run(folder, blocks, code, corner=None, env=None, seed=None):
    """Transistor run at one code, the averagers started where the model has them settle."""
    model_lines, vdd = dcc.models(corner, env, seed)
    start = tuple(float(level[code]) for level in dcc.levels(blocks))
    text = dcc.duty_deck(model_lines, vdd, blocks.duty_in, [code], FINAL_STOP, start,
                         releases=HOLD_RELEASE, offset=HOLD_OFFSET)
    folder = Path(folder)
    (folder / "waves.txt").unlink(missing_ok=True)
    kit.run(text, folder, "final")
    waves = clock_tb.read_path_waves(folder / "waves.txt", list(dcc.WAVES))
    return final_figures(waves["time"], waves, vdd, FINAL_STOP)


def run(folder, duty_in, corner=None, env=None, seed=None):
    """Blocks, the logic's search on their curve and the transistor run at its code.
    Returns the figures and a list of failures."""
    folder = Path(folder)
    blocks = dcc.measure(folder / "blocks", duty_in, corner=corner, env=env, seed=seed)
    curve = dcc.decisions(blocks)

    # the impedance loops are overridden, so their curves are never read
    unused_pu = [0] * logic_run.CURVES["pu"]
    unused_pd = [0] * logic_run.CURVES["pd"]
    result = logic_run.calibrate(folder / "logic", unused_pu, unused_pd, curve,
                                 override={"zpu": 32, "zpd": 32})
    code = int(result["dcc"])
    failures = []
    if result["dcc_timeout"] or not result["dcc_done"]:
        failures.append(f"the DCC search ended without a flip (done {result['dcc_done']}, "
                        f"time-out {result['dcc_timeout']})")

    final = final_run(folder / "final", blocks, code, corner, env, seed)
    model_mv = 1000 * dcc.difference(blocks)[code]
    error_mv = 1000 * final["difference"] - model_mv
    if abs(error_mv) > AGREEMENT_MV:
        failures.append(f"avp - avn settles {error_mv:+.2f} mV off the model at code {code}")

    # the pins are clk and clkb, and the row takes whichever lies further from 50%
    trim = dcc.trim(blocks)
    duties = {"clk": final["duty_clk"], "clkb": final["duty_clkb"]}
    worst = measure.furthest_from_half(duties)
    figures = {
        "duty_pct": 100 * duties[worst],
        "duty_clk_pct": 100 * final["duty_clk"],
        "duty_clkb_pct": 100 * final["duty_clkb"],
        "dcc_code": code,
        "cmp_offset_mv": blocks.offset_mv,
        "avg_diff_mv": 1000 * final["difference"],
        "avg_diff_model_mv": model_mv,
        "avg_diff_error_mv": error_mv,
        "avg_tau_ns": 1e9 * final["tau"],
        "avg_fit_error_mv": 1000 * final["fit_error"],
        "model_duty_pct": 100 * dcc.duty(blocks)[0][code],
        "dcc_low_pct": trim["low"],
        "dcc_high_pct": trim["high"],
        "dcc_step_mean_pct": trim["step_mean"],
        "dcc_step_max_pct": trim["step_max"],
        "dcc_stopped_codes": len(trim["stopped"]),
        "dcc_done": result["dcc_done"],
        "dcc_timeout": result["dcc_timeout"],
    }
    return figures, failures


WHOLE = ("dcc_code", "dcc_done", "dcc_timeout", "dcc_stopped_codes")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("corner", nargs="?", choices=sorted(kit.CORNERS))
    parser.add_argument("duty", nargs="?", type=float, help="bench clock duty in percent")
    parser.add_argument("--seed", type=int, help="mismatch sample")
    parser.add_argument("--folder", type=Path, help="run folder, build/dcc/runs/<corner>_<duty> by default")
    args = parser.parse_args(argv)

    env = None
    if args.corner is None:
        env = os.environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_VDD", "SIGNOFF_DUTY_IN") if not env.get(name)]
        if missing:
            sys.exit(f"dcc bench: not run by signoff, missing {' '.join(missing)}")
        folder = Path(env["SIGNOFF_DIR"])
        duty_in = float(env["SIGNOFF_DUTY_IN"])
    else:
        if args.duty is None:
            parser.error("give the bench clock duty after the corner")
        duty_in = args.duty
        tag = f"{args.corner}_{duty_in:g}" + (f"_seed{args.seed}" if args.seed else "")
        folder = args.folder or BUILD / "runs" / tag

    figures, failures = run(folder, duty_in / 100, corner=args.corner, env=env, seed=args.seed)
    figures["dcc_cpu_s"] = sum(resource.getrusage(who).ru_utime
                               for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF))
    for name, value in figures.items():
        print(f"{name} = {value:d}" if name in WHOLE else f"{name} = {value:.3f}")
    for failure in failures:
        print(f"dcc bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
