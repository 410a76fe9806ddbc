#!/usr/bin/env python3
"""Settling of the calibration comparator's input after a code step, on the zcal level.

python3 bench/zcal_settle.py [corner or crossing ...] [--interval N]      (ss and the reset interval by default)
"""

import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import cmp_tb, dcc_tb, gen_driver, kit, logic_run, measure  # noqa: E402
from model import zcal  # noqa: E402

ROOT = kit.ROOT
BUILD = ROOT / "build" / "zcal_settle"
PERIOD = cmp_tb.PERIOD

# the input is read where the strobe crosses a tenth of vdd, as the tail starts to
# conduct. At mid-swing the pair already draws its kickback charge and cin falls
# 50 uV a ps, so a ps of interpolation there is worth over 1% of a code step
STROBE_SHARE = 0.1

# decision interval in ck78 cycles at reset, and the cycles from the deciding strobe
# to the decision (one strobe, then two flops)
INTERVAL = logic_run.INTERVALS["zcal"]
SYNC_CYCLES = 3

# each step ends on the code where the search stops at the corner, and comes from the
# code before it in the search's direction. The switch to the internal node is taken
# with the pull-down code at mid-scale, as the search leaves it
MID = zcal.MID
STEP_NAMES = ("pu", "switch", "pd")

# code lines come from the logic's flops, taken slow as at ss so that the code moves
# late against the strobe
CODE_OHMS = 300
CODE_EDGE = 80e-12
CLOCK_TO_Q = 500e-12

# the strobe sets cin 8 mV above its operating point at ss through the comparator's
# kickback, and that offset builds up with cin's own time constant. Eight strobes
# before the change bring it within 20 uV of its periodic state. The run goes on past
# the deciding strobe until the input stops moving
WARMUP_CYCLES = 8
SETTLE_CYCLES = 16
MAX_STEP = 200e-12

# near balance the comparator falls into a repeating decision pattern (1, 1, 1, 0 at
# ss_cold), and its kickback repeats on both inputs with the pattern's period. The
# period is taken from the decisions over the last strobes of the run, and the input
# counts as settled when its last strobes agree within the share of the step with
# those a whole number of periods, and at least two strobes, earlier
SETTLED_SHARE = 1e-3
SETTLED_WINDOW = 12
SHORTEST_LAG = 2

# the window starts a few strobes after the deciding one, so that the decisions it
# reads are no longer those of the step itself
WINDOW_GAP = 3

# each decision is read 0.4 of a period after its strobe, well after the latch resolves
# (2 ns at ss for 10 uV) and before the strobe falls
DECISION_DELAY = 0.4 * PERIOD
DECISION_BAND = (0.25, 0.75)

# remaining shares of the step that the time constant is fitted over
FIT_SPAN = (0.02, 0.8)
ERROR_LIMIT_PCT = 1.0
PROBES = ("cin", "ref", "strobe", "zcmp")


def stop_code(volts, ref):
    """Code where a search that moves one code a decision from mid-scale first reverses,
    and the code it came from. The curve must cross ref exactly once."""
    volts = np.asarray(volts, float)
    if volts.shape != (zcal.CODES,) or not np.all(np.isfinite(volts)):
        raise ValueError(f"need {zcal.CODES} finite node voltages")
    above = volts > ref
    flips = np.flatnonzero(above[1:] != above[:-1]) + 1
    if flips.size != 1:
        raise ValueError(f"the node crosses the reference {flips.size} times, not once")
    upper = int(flips[0])
    if upper > MID:
        return upper, upper - 1
    return upper - 1, upper


def steps(blocks):
    """State of (zsel, pull-up code, pull-down code) before and after each step, from the
    zcal level's operating points at the corner."""
    ref = float(np.mean(blocks.ref))
    pu, pu_from = stop_code(blocks.zq, ref)
    pd, pd_from = stop_code(zcal.node_volts(blocks)[pu], ref)
    return {"pu": ((0, pu_from, MID), (0, pu, MID)),
            "switch": ((0, pu, MID), (1, pu, MID)),
            "pd": ((1, pu, pd_from), (1, pu, pd))}


def corner_steps(corner):
    """Steps at a corner or crossing, from its operating points without comparator offset."""
    blocks = zcal.measure(BUILD / corner / "codes", corner=corner, offset_mv=0.0)
    return steps(blocks)


def line_levels(state, vdd):
    zsel, zpu, zpd = state
    levels = dict(gen_driver.code_levels(zpu, zpd, vdd))
    levels["zsel"] = vdd if zsel else 0.0
    levels["zselb"] = 0.0 if zsel else vdd
    return levels


def clock_edge(k):
    """Middle of the rising edge k of the ck78 source ahead of the strobe buffers."""
    return dcc_tb.FIRST_STROBE - 1.5 * dcc_tb.STROBE_EDGE + k * PERIOD


def change_time():
    return clock_edge(WARMUP_CYCLES) + CLOCK_TO_Q


def deciding_edge(interval=INTERVAL):
    """ck78 edge of the strobe that decides on the code set at edge WARMUP_CYCLES."""
    if interval <= SYNC_CYCLES:
        raise ValueError(f"an interval of {interval} cycles leaves no strobe after the change")
    return WARMUP_CYCLES + interval - SYNC_CYCLES


def sampled_edges(interval=INTERVAL):
    """ck78 edges whose strobes are read: one before the change, then on to the end."""
    last = max(WARMUP_CYCLES + SETTLE_CYCLES, deciding_edge(interval) + WINDOW_GAP + SETTLED_WINDOW)
    return list(range(WARMUP_CYCLES - 1, last + 1))


def line_sources(before, after, vdd, when):
    """Each zcal control line from a flop of CODE_OHMS, moving from before to after at when.
    The dc value is the old level, so that op gives the old code's point."""
    lines = []
    old, new = line_levels(before, vdd), line_levels(after, vdd)
    for name in old:
        points = [(0.0, old[name]), (when, old[name]), (when + CODE_EDGE, new[name])]
        pwl = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
        lines += [f"v{name} {name}_src 0 dc {old[name]:.4f} pwl({pwl})",
                  f"r{name} {name}_src {name} {CODE_OHMS}"]
    return lines


def alters(state, vdd):
    return [f"alter v{name} dc = {level:.4f}" for name, level in line_levels(state, vdd).items()]


def deck(model_lines, vdd, before, after, interval=INTERVAL):
    """The zcal level on the bench resistor, one code step at a ck78 edge, the ck78 strobe
    running from the start. Operating points at the old and the new state come first."""
    stop = clock_edge(sampled_edges(interval)[-1]) + PERIOD / 2
    lines = ["* zcal comparator input settling"] + list(model_lines)
    lines += [f".include {ROOT}/spice/zcal.spice", "", f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += dcc_tb.strobe_lines(vdd)
    lines += ["", "* control lines"] + line_sources(before, after, vdd, change_time())
    lines += [""] + gen_driver.wrap(["zq"] + gen_driver.code_lines()
                                    + ["zsel", "zselb", "strobe", "zcmp", "vdd", "vss", "zcal"],
                                    "xzcal")

    # pad_esd stays off zq, as in the calibration's operating points. Its 200 fF
    # behind the replica and the bench resistor, 125 ohm, is 25 ps against the
    # comparator input's 17 ns
    lines += ["", "* bench precision resistor, synchroniser input",
              f"rzq zq 0 {zcal.RBENCH}", "xsync zcmp sync vdd vss bench_inv wn=0.42"]

    # the step is a few mV on a 0.9 V node and is read to a few uV
    lines += ["", ".options reltol=1e-5", f".tran 10p {stop:.5e} 0 {MAX_STEP:.1e}",
              ".control", "set num_threads=1",
              "op", "let cin_old = v(xzcal.cin)", "let ref_old = v(xzcal.ref)", "print cin_old ref_old"]
    lines += alters(after, vdd) + ["op", "let cin_new = v(xzcal.cin)", "print cin_new"]
    lines += alters(before, vdd) + ["run", "option numdgt=9",
                                    "wrdata waves.txt v(xzcal.cin) v(xzcal.ref) v(strobe) v(zcmp)",
                                    "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# measurement

def value_at(time, values, when):
    """Waveform value at each time in when, linearly interpolated; every time must lie
    inside the data."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    when = np.asarray(when, float)
    if time.ndim != 1 or time.size < 2 or values.shape != time.shape:
        raise ValueError("time and values must be equal vectors of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and np.all(np.isfinite(when))):
        raise ValueError("waveform or times are not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise ValueError(f"a time outside the data {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(when, time, values)


def strobe_edge(time, strobe, level, after, within=PERIOD):
    """First rising crossing of level by the strobe after a clock edge, within one period."""
    rises = measure.crossings(time, strobe, level, True)
    found = rises[(rises > after) & (rises < after + within)]
    if found.size == 0:
        raise ValueError(f"no rising strobe within {within:.3g} s after {after:.4g} s")
    return float(found[0])


class NotSettled(ValueError):
    """The last strobes of a run still differ by more than the settled share."""

    def __init__(self, message, spread):
        super().__init__(message)
        self.spread = spread


def decisions(time, zcmp, strobes, vdd):
    """The comparator's decision at each strobe, 1 for a high zcmp, read DECISION_DELAY after it."""
    levels = value_at(time, zcmp, np.asarray(strobes, float) + DECISION_DELAY) / vdd
    unresolved = np.flatnonzero((levels > DECISION_BAND[0]) & (levels < DECISION_BAND[1]))
    if unresolved.size:
        raise ValueError(f"zcmp at {levels[unresolved[0]] * vdd:.3f} V after strobe {unresolved[0]}, "
                         f"the decision is unresolved")
    return (levels >= DECISION_BAND[1]).astype(int)


def pattern_period(bits, longest):
    """Shortest period of at most longest with which the bits repeat, or None."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("decisions must be a vector of 0 and 1")
    if longest < 1 or bits.size < 2 * longest:
        raise ValueError(f"{bits.size} decisions cannot show a period of {longest}")
    for period in range(1, longest + 1):
        if np.array_equal(bits[period:], bits[:-period]):
            return period
    return None


def settled_strobe(samples, bits, step, deciding, share=SETTLED_SHARE, window=SETTLED_WINDOW):
    """Last strobe at the deciding strobe's place in the decision pattern, whose sample is
    the settled value, and the pattern's period. The decisions over the last window strobes
    must repeat, and the last strobes must agree within share of the step with those one
    lag earlier."""
    samples = np.asarray(samples, float)
    bits = np.asarray(bits)
    if samples.ndim != 1 or bits.shape != samples.shape or not np.all(np.isfinite(samples)):
        raise ValueError("need one finite sample and one decision at each strobe")
    if not 0 <= deciding < samples.size - window:
        raise ValueError(f"{samples.size} strobes leave no window of {window} after strobe {deciding}, "
                         f"so the run is too short to settle")
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"step of {step} V")

    period = pattern_period(bits[-window:], window // 2)
    if period is None:
        spread = float(np.ptp(samples[-window:]))
        raise NotSettled(f"the decisions over the last {window} strobes repeat with no period of "
                         f"{window // 2} or less", spread / abs(step))

    lag = period * math.ceil(SHORTEST_LAG / period)
    spread = float(np.max(np.abs(samples[-lag:] - samples[-2 * lag:-lag])))
    if spread > share * abs(step):
        raise NotSettled(f"strobes {lag} apart still differ by {100 * spread / abs(step):.3f}% of the "
                         f"step at a decision period of {period}, so the run is too short to settle",
                         spread / abs(step))
    return deciding + period * ((samples.size - 1 - deciding) // period), period


def settle_error(value, final, step):
    """Share of the step still to go at value, positive while short of final."""
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"step of {step} V")
    if not (math.isfinite(value) and math.isfinite(final)):
        raise ValueError("value or final is not finite")
    return (final - value) / step


def fit_tau(times, samples, final, step, span=FIT_SPAN):
    """Time constant of an exponential settling towards final, from the samples whose
    remaining share of the step lies inside span. The remaining share must shrink."""
    times = np.asarray(times, float)
    remaining = np.array([settle_error(v, final, step) for v in samples])
    if times.shape != remaining.shape:
        raise ValueError("times and samples differ in length")
    inside = (remaining > span[0]) & (remaining <= span[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"{np.count_nonzero(inside)} samples within {span} of the step, "
                         f"two or more are needed (a wrong sign of the step gives none)")
    slope = np.polyfit(times[inside], np.log(remaining[inside]), 1)[0]
    if not slope < 0:
        raise ValueError("the samples do not settle")
    return -1 / slope


def step_figures(log, waves, vdd, interval=INTERVAL):
    """Settling figures of one step from its run: the old and new operating points from
    the log, the comparator inputs at each strobe from the waves file."""
    found = kit.figures(log)
    for name in ("cin_old", "cin_new", "ref_old"):
        if name not in found:
            raise RuntimeError(f"no {name} line in the log")
        if not 0 < found[name] < vdd:
            raise RuntimeError(f"{name} = {found[name]} V lies outside the rails")
    step = found["cin_new"] - found["cin_old"]

    time, columns = measure.read_wrdata(waves, PROBES)
    edges = sampled_edges(interval)
    strobes = np.array([strobe_edge(time, columns["strobe"], STROBE_SHARE * vdd, clock_edge(k))
                        for k in edges])
    samples = value_at(time, columns["cin"], strobes)
    bits = decisions(time, columns["zcmp"], strobes, vdd)
    deciding = edges.index(deciding_edge(interval))
    last, period = settled_strobe(samples, bits, step, deciding)
    final = samples[last]
    ref = value_at(time, columns["ref"], strobes[last:last + 1])[0]

    changed = change_time()
    after = strobes > changed
    return dict(step=step, final=final, period=period, strobe_time=strobes[deciding] - changed,
                error=settle_error(samples[deciding], final, step),
                tau=fit_tau(strobes[after], samples[after], final, step),
                kickback_cin=final - found["cin_new"], kickback_ref=ref - found["ref_old"])


def run_step(before, after, corner, interval=INTERVAL, folder=None):
    folder = Path(folder)
    model_lines, vdd = zcal.models(corner)
    (folder / "waves.txt").unlink(missing_ok=True)
    log = kit.run(deck(model_lines, vdd, before, after, interval), folder, "step")
    figures = step_figures(log, folder / "waves.txt", vdd, interval)
    figures.update(kit.transient_profile(log))
    return figures


def settle_corner(corner, interval):
    """Print one corner's figures and verdict; True when every step settles within the limit."""
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    plan = corner_steps(corner)
    errors, taus, missed = {}, {}, []
    for name in STEP_NAMES:
        before, after = plan[name]
        print(f"codes_{name}_{corner} = {before[1]} {before[2]} to {after[1]} {after[2]}")
        try:
            f = run_step(before, after, corner, interval, BUILD / corner / name)
        except NotSettled as moving:
            print(f"unsettled_pct_{name}_{corner} = {100 * moving.spread:.3f}")
            missed.append(name)
            continue
        if not errors:
            print(f"strobe_after_change_ns_{corner} = {1e9 * f['strobe_time']:.2f}")
        print(f"step_mv_{name}_{corner} = {1e3 * f['step']:.3f}")
        print(f"settle_error_pct_{name}_{corner} = {100 * f['error']:.3f}")
        print(f"decision_period_{name}_{corner} = {f['period']}")
        print(f"tau_ns_{name}_{corner} = {1e9 * f['tau']:.2f}")
        print(f"kickback_mv_cin_{name}_{corner} = {1e3 * f['kickback_cin']:.3f}")
        print(f"kickback_mv_ref_{name}_{corner} = {1e3 * f['kickback_ref']:.3f}")
        print(f"kickback_difference_mv_{name}_{corner} = {1e3 * (f['kickback_cin'] - f['kickback_ref']):.3f}")
        print(f"time_points_{name}_{corner} = {f['time_points']:.0f}")
        print(f"iterations_{name}_{corner} = {f['iterations']:.0f}")
        errors[name], taus[name] = 100 * f["error"], 1e9 * f["tau"]
    print(f"cpu_s_{corner} = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start:.1f}")

    if missed:
        print(f"FAIL: the comparator input still moves at the end of the run ({', '.join(missed)} "
              f"step), so it is not settled at the deciding strobe, {corner}, interval {interval}")
        return False
    worst_name = max(errors, key=lambda name: abs(errors[name]))
    worst = abs(errors[worst_name])
    print(f"tau_ns_{corner} = {max(taus.values()):.2f}")
    print(f"settle_error_pct_worst_{corner} = {worst:.3f}")
    verdict = "PASS" if worst <= ERROR_LIMIT_PCT else "FAIL"
    print(f"{verdict}: the comparator input is {worst:.3f}% of the last code step from settled at "
          f"the deciding strobe ({worst_name} step), limit {ERROR_LIMIT_PCT:g}%, {corner}, "
          f"interval {interval}")
    return verdict == "PASS"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=["ss"], metavar="corner",
                        help="locked corners or crossings, ss by default")
    parser.add_argument("--interval", type=int, default=INTERVAL, help="ZCAL decision interval, ck78 cycles")
    args = parser.parse_args(argv)
    known = sorted(kit.CORNERS) + sorted(kit.CROSSINGS)
    unknown = [corner for corner in args.corners if corner not in known]
    if unknown:
        parser.error(f"no corner or crossing {', '.join(unknown)} (choose from {', '.join(known)})")

    passed = True
    for corner in args.corners:
        passed &= settle_corner(corner, args.interval)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
