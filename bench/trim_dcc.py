"""dcc_adj trim range, step and monotonicity per corner and bench duty from code walks on a running clock.

python3 bench/trim_dcc.py [--corners tt ss ff] [--duties 40 50 60] [--jobs N] [--folder DIR]
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import clock_tb, kit, measure
from model import dcc

ROOT = kit.ROOT
PERIOD = clock_tb.PERIOD
CLOCK_START = clock_tb.CLOCK_START
HOLD = 5
WINDOW = 2
# the first code is held for 81 periods from the bench clock's first edge. The averagers
# start at the operating point (avp at 0, avn at vdd) and their 7 kohm inputs load clk
# and clkb unequally until they settle, which put 0.2% on the step into code 1 at ss and
# 50% after a hold of six periods, decaying over the next ten codes (time constant 27 ns).
# Every code changes an eighth of a period after a bench clock rising edge
FIRST_CHANGE = CLOCK_START + (81 + 0.125) * PERIOD
STEP_LIMIT = 0.45
RANGE_LIMIT = 14.0
MID = 64
CODES = 128


def schedule(codes):
    return [(0, codes[0])] + [(FIRST_CHANGE + (i - 1) * HOLD * PERIOD, code)
                              for i, code in enumerate(codes) if i > 0]


def change_times(count):
    """End of each code's hold."""
    return FIRST_CHANGE + HOLD * PERIOD * np.arange(count)


def deck(corner, codes, duty=0.5):
    header, c = kit.header(corner)
    vdd = c["vdd"]
    stop = change_times(len(codes))[-1] + 0.2e-9
    lines = [f"* dcc_adj code walk {corner} {100 * duty:g}%", header]
    lines += [f".include {ROOT}/spice/{cell}.spice" for cell in clock_tb.leaves()]
    lines += kit.level_includes(*clock_tb.levels())
    lines += [""] + clock_tb.path_lines(vdd, duty, schedule(codes))
    vectors = " ".join(f"v({clock_tb.node(name)})" for name in ("ckr", "clk", "clkb"))
    lines += ["", f".tran 1p {stop:.4e} 0 3p", ".control", "set num_threads=1", "run", "rusage all",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", c


def window_figures(waves, vdd, codes):
    """Duty at clk, whether clk stood still, and the ckr-to-clk rising delay, over the last
    WINDOW periods of each code's hold.

    The divider inside dcc_adj makes odd and even periods differ slightly, so the window
    spans two. The duty is the share of the window above vdd/2, which stays defined (0 or 1,
    or a runt's share) when the clock stops; a code counts as stopped when clk stays on one
    side of vdd/2 for a whole period of its window. The delay is NaN at a stopped code.
    """
    half = vdd / 2
    time = waves["time"]
    clk = waves["clk"]
    rises = measure.crossings(time, clk, half, True)
    ckr = measure.crossings(time, waves["ckr"], half, True)
    ends = change_times(len(codes))
    if time[-1] < ends[-1]:
        raise ValueError(f"the walk ends at {time[-1]:.4g} s, before its last hold")
    duty, stopped, delay = [], [], []
    for end in ends:
        start = end - WINDOW * PERIOD
        duty.append(dcc.high_fraction(time, clk, half, start, end))
        still = False
        for k in range(WINDOW):
            inside = (time >= start + k * PERIOD) & (time <= start + (k + 1) * PERIOD)
            still |= bool(clk[inside].max() <= half or clk[inside].min() >= half)
        stopped.append(still)
        last = rises[(rises > start) & (rises <= end)]
        delay.append(np.nan if still or last.size == 0 else clock_tb.edge_delays(ckr, last[-1:])[0][0])
    delay = np.array(delay)
    running = ~np.isnan(delay)
    if running.any():
        # delays are taken against the latest ckr edge, so fold them about their median
        center = np.median(delay[running])
        delay[running] = (delay[running] - center + PERIOD / 2) % PERIOD - PERIOD / 2 + center
    return 100 * np.array(duty), np.array(stopped), delay


def balance(duty, stopped, start=MID):
    """Code where a tracking search from start ends: the first running code past which
    the duty has crossed 50% in the search direction, or None when no crossing lies ahead.
    The search steps down while the duty is above 50%, as the comparator's decision does."""
    duty = np.asarray(duty, float)
    stopped = np.asarray(stopped, bool)
    if duty.size != CODES or stopped.size != CODES:
        raise ValueError(f"balance needs all {CODES} codes")
    above = duty > 50
    step = -1 if above[start] else 1
    code = start
    while 0 <= code + step < CODES:
        code += step
        if above[code] != above[start] and not stopped[code]:
            return code
    return None


def summary(duty, codes, stopped=None):
    """Range ends, largest and smallest step between running adjacent codes, the code
    nearest 50%, the stopped codes, and whether the duty rises at every step between
    running codes, for a walk over every code."""
    codes = np.asarray(codes)
    duty = np.asarray(duty, float)
    if not np.array_equal(codes, np.arange(codes.size)) or codes.size < 2:
        raise ValueError("summary needs a walk over codes 0, 1, 2 ...")
    if duty.shape != codes.shape or not np.all(np.isfinite(duty)):
        raise ValueError("summary needs one finite duty a code")
    stopped = np.zeros(codes.size, bool) if stopped is None else np.asarray(stopped, bool)
    if stopped.shape != codes.shape:
        raise ValueError("summary needs one stopped flag a code")
    if stopped.all():
        raise ValueError("clk stood still at every code")
    both = ~stopped[:-1] & ~stopped[1:]
    if not both.any():
        raise ValueError("no two adjacent codes ran")
    steps = np.diff(duty)[both]
    into = codes[1:][both]
    running = np.flatnonzero(~stopped)
    return dict(low=float(duty[0]), high=float(duty[-1]),
                step_max=float(np.abs(steps).max()), step_max_code=int(into[np.abs(steps).argmax()]),
                step_min=float(steps.min()), step_mean=float(steps.mean()),
                code_50=int(running[np.abs(duty[running] - 50).argmin()]),
                stopped=[int(c) for c in codes[stopped]], monotonic=bool(steps.min() > 0))


def search_span(duty, stopped, start=MID):
    """Codes that a search from start visits up to and including its balance, or to the
    range end when there is none; whether the duty rises at each of their steps and
    whether clk runs at all of them."""
    found = balance(duty, stopped, start)
    duty = np.asarray(duty, float)
    stopped = np.asarray(stopped, bool)
    end = found if found is not None else (0 if duty[start] > 50 else CODES - 1)
    low, high = sorted((start, end))
    span = np.arange(low, high + 1)
    return dict(balance=found, span=(int(low), int(high)),
                monotonic=bool(np.all(np.diff(duty[span]) > 0)),
                running=bool(not stopped[span].any()))


def walk(corner, folder, duty=0.5):
    """Figures of a walk over every code, as window_figures gives them, and its CPU seconds."""
    codes = list(range(CODES))
    text, c = deck(corner, codes, duty)
    folder = Path(folder)
    (folder / "waves.txt").unlink(missing_ok=True)
    log = kit.run(text, folder, f"walk_{corner}")
    waves = clock_tb.read_path_waves(folder / "waves.txt", ["ckr", "clk", "clkb"])
    return window_figures(waves, c["vdd"], codes) + (kit.transient_profile(log)["analysis_s"],)


def report(corner, duty_in, duty, stopped, delay, cpu):
    """Printed lines and a list of misses against the plan for one walk."""
    s = summary(duty, range(CODES), stopped)
    span = search_span(duty, stopped)
    tag = f"{corner} {duty_in:g}%"
    stops = ", ".join(str(c) for c in s["stopped"]) or "none"
    word = {True: "yes", False: "no"}
    ends = (f"balances at code {span['balance']}" if span["balance"] is not None
            else "finds no balance")
    lines = [f"{tag}: code 0 = {s['low']:.2f}%  code 127 = {s['high']:.2f}%  "
             f"range {s['low'] - 50:+.2f} / {s['high'] - 50:+.2f}% about 50%",
             f"{tag}: largest step {s['step_max']:.3f}% (into code {s['step_max_code']}), "
             f"smallest {s['step_min']:.3f}%, mean {s['step_mean']:.3f}%, 50% at code {s['code_50']}",
             f"{tag}: stopped codes {stops}; monotonic over running codes: {word[s['monotonic']]}",
             f"{tag}: search from {MID} {ends}, codes {span['span'][0]} to {span['span'][1]} "
             f"monotonic: {word[span['monotonic']]}, running: {word[span['running']]}"]
    running = ~np.isnan(delay)
    lines.append(f"{tag}: ckr to clk rising, modulo the period, {1e12 * np.nanmin(delay):.1f} to "
                 f"{1e12 * np.nanmax(delay):.1f} ps over the running codes, at code {MID} "
                 f"{1e12 * delay[MID]:.1f} ps" if running.any() else f"{tag}: clk never ran")
    lines.append(f"{tag}: cpu {cpu:.0f} s")
    misses = []
    if span["balance"] is None or not span["monotonic"] or not span["running"]:
        misses.append(f"{tag}: the search from {MID} meets no clean balance")
    if duty_in == 50 and corner == "ss" and s["step_max"] > STEP_LIMIT:
        misses.append(f"{tag}: largest step above {STEP_LIMIT}%")
    if duty_in == 50 and corner == "ff" and min(50 - s["low"], s["high"] - 50) < RANGE_LIMIT:
        misses.append(f"{tag}: range inside +/-{RANGE_LIMIT}%")
    return lines, misses


def one(corner, duty_in, folder):
    duty, stopped, delay, cpu = walk(corner, Path(folder) / f"trim_{corner}_{duty_in:g}", duty_in / 100)
    return report(corner, duty_in, duty, stopped, delay, cpu)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"], choices=sorted(kit.CORNERS))
    parser.add_argument("--duties", nargs="+", type=float, default=[40, 50, 60],
                        help="bench clock duty in percent")
    parser.add_argument("--jobs", type=int, default=1, help="walks at once, one ngspice each")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "clk")
    args = parser.parse_args(argv)
    runs = [(corner, duty) for corner in args.corners for duty in args.duties]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda run: one(*run, args.folder), runs))
    misses = []
    for lines, missed in results:
        print("\n".join(lines))
        misses += missed
    for miss in misses:
        print(miss)
    print("trim against plan: " + ("FAIL" if misses else "pass"))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
