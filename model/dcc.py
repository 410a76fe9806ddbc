"""Duty-cycle correction on the model: the duty path's transfer and the comparator's decisions."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bench import clock_tb, cmp_tb, kit
from bench.measure import high_fraction  # noqa: F401

ROOT = kit.ROOT
PERIOD = clock_tb.PERIOD
EDGE = clock_tb.EDGE
BITS = clock_tb.BITS
CODES = 2 ** BITS
MID = CODES // 2

# walk timing in bench clock periods: the first code is held from the operating
# point for WARMUP periods, every later one for HOLD, and a code changes PHASE
# after a bench clock rising edge. The bench clock rises at the operating point,
# since clk stands low until dcc_adj passes its first edge, about a ns, and that
# alone moves avp - avn by some 200 mV (tt)
CLOCK_START = clock_tb.CLOCK_START
WARMUP = 6
HOLD = 4
WINDOW = 2
PHASE = 0.125
# a 5 ps step limit against 3 ps moved the duty at the found code by 0.02 and 0.03
# points and the averagers' agreement by under 0.4 mV (dcc bench, tt 50% and ss 40%),
# for a quarter less CPU
MAX_STEP = 5e-12
WAVES = ("clk", "clkb", "avp", "avn")

# coarse walk, then fine walks of FINE_SPAN codes either side of the predicted crossing
# until one holds it
COARSE = (0, 32, 64, 96, 127)
FINE_SPAN = 3
FINE_WALKS = 4


@dataclass
class Blocks:
    """Duty path at one corner, sample and bench duty.

    At each measured code, ascending: the duty of clk and clkb at vdd/2 and the mean of
    v(clk) and v(clkb) in volts, each over two whole periods at the end of the code's hold.
    A duty of 0 or 1 means that the clock stood still. fine lists the codes of the fine
    walks.
    """
    vdd: float
    duty_in: float
    codes: np.ndarray
    duty_clk: np.ndarray
    duty_clkb: np.ndarray
    mean_clk: np.ndarray
    mean_clkb: np.ndarray
    offset_mv: float = 0.0
    fine: list = field(default_factory=list)


def check(blocks):
    """The record with its figures as arrays; raises ValueError on a missing or garbled part."""
    vdd = float(blocks.vdd)
    if not 0 < vdd < 5:
        raise ValueError(f"vdd {blocks.vdd} is not a supply")
    if not 0.3 <= float(blocks.duty_in) <= 0.7:
        raise ValueError(f"bench duty {blocks.duty_in} is not a fraction from 0.3 to 0.7")
    if not math.isfinite(blocks.offset_mv):
        raise ValueError(f"comparator offset {blocks.offset_mv} mV")
    codes = np.asarray(blocks.codes)
    if codes.ndim != 1 or codes.size < 2 or not np.all(codes == np.round(codes)):
        raise ValueError("codes must be a list of whole codes")
    codes = codes.astype(int)
    if codes[0] != 0 or codes[-1] != CODES - 1 or np.any(np.diff(codes) <= 0):
        raise ValueError(f"codes must rise from 0 to {CODES - 1}")
    figures = {}
    for name, low, high in (("duty_clk", 0, 1), ("duty_clkb", 0, 1),
                            ("mean_clk", -0.1 * vdd, 1.1 * vdd), ("mean_clkb", -0.1 * vdd, 1.1 * vdd)):
        try:
            values = np.asarray(getattr(blocks, name), dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{name} is not a list of numbers") from None
        if values.shape != codes.shape:
            raise ValueError(f"{name} holds {values.size} points for {codes.size} codes")
        if not np.all((values >= low) & (values <= high)):
            raise ValueError(f"{name} is out of range or not finite")
        figures[name] = values
    fine = [int(c) for c in blocks.fine]
    if not set(fine) <= set(codes.tolist()):
        raise ValueError("a fine code was not measured")
    return Blocks(vdd=vdd, duty_in=float(blocks.duty_in), codes=codes,
                  offset_mv=float(blocks.offset_mv), fine=fine, **figures)


# equations

def difference(blocks):
    """avp - avn in volts at every code.

    Each averager settles to the mean of its input, so the difference is that of the
    means of v(clk) and v(clkb), taken linearly between measured codes.
    """
    b = check(blocks)
    return np.interp(np.arange(CODES), b.codes, b.mean_clk - b.mean_clkb)


def levels(blocks):
    """Settled avp and avn in volts at every code, the means of v(clk) and v(clkb)
    linearly between measured codes."""
    b = check(blocks)
    every = np.arange(CODES)
    return np.interp(every, b.codes, b.mean_clk), np.interp(every, b.codes, b.mean_clkb)


def duty(blocks):
    """Duty of clk and of clkb at every code, linearly between measured codes."""
    b = check(blocks)
    every = np.arange(CODES)
    return np.interp(every, b.codes, b.duty_clk), np.interp(every, b.codes, b.duty_clkb)


def decisions(blocks):
    """Comparator output at every DCC code as a list of 0 and 1: 1 when avp exceeds avn
    by more than the offset, which steps the code down."""
    b = check(blocks)
    return [int(x) for x in 1000 * difference(b) > b.offset_mv]


def crossing(blocks):
    """Fractional code where the tracking search from mid-scale meets the flip of its
    decision, avp - avn against the offset taken linearly between codes; None when the
    search would run to the end of the range."""
    b = check(blocks)
    excess = 1000 * difference(b) - b.offset_mv
    above = excess > 0
    if above[MID]:
        lower = np.flatnonzero(~above[:MID])
        if lower.size == 0:
            return None
        k = int(lower[-1])
    else:
        upper = np.flatnonzero(above[MID:])
        if upper.size == 0:
            return None
        k = MID + int(upper[0]) - 1
    return k + excess[k] / (excess[k] - excess[k + 1])


def trim(blocks):
    """Duty of clk at codes 0 and 127, the mean step between the lowest and the highest
    measured code at which clk ran, the largest step between adjacent codes at which it
    ran, all in percent, and the measured codes at which clk stood still (duty 0 or 1).
    Adjacent codes are taken from the fine walks alone when there are any, since a code of
    the coarse walk was measured with the averagers elsewhere."""
    b = check(blocks)
    ran = (b.duty_clk > 0) & (b.duty_clk < 1)
    pool = np.isin(b.codes, b.fine) if b.fine else np.ones(b.codes.size, bool)
    adjacent = np.flatnonzero((np.diff(b.codes) == 1) & ran[:-1] & ran[1:] & pool[:-1] & pool[1:])
    steps = np.diff(b.duty_clk)[adjacent]
    stopped = [int(c) for c in b.codes[~ran]]
    first, last = (np.flatnonzero(ran)[[0, -1]] if ran.sum() > 1 else (0, 0))
    return dict(low=100 * b.duty_clk[0], high=100 * b.duty_clk[-1],
                step_mean=(100 * (b.duty_clk[last] - b.duty_clk[first]) / (b.codes[last] - b.codes[first])
                           if last > first else math.nan),
                step_max=100 * float(np.abs(steps).max()) if steps.size else math.nan,
                stopped=stopped)


def fine_codes(center, span=FINE_SPAN):
    """2 span + 1 adjacent codes around a fractional code, kept inside the code range."""
    first = min(max(int(round(center)) - span, 0), CODES - 1 - 2 * span)
    return list(range(first, first + 2 * span + 1))


def outside_in(codes):
    """Codes in walking order from both ends toward the middle, so that the middle ones,
    nearest the flip, come last, when the start-up kick of the averagers has decayed most."""
    codes = list(codes)
    order = []
    while codes:
        order.append(codes.pop(0))
        if codes:
            order.append(codes.pop())
    return order


# measurement

def models(corner=None, env=None, seed=None):
    """Model and leaf cell lines with the supply."""
    return kit.model_lines(clock_tb.leaves(), corner, env, seed)


def change_times(count):
    """End of each code's hold, which is the next code's start."""
    return [CLOCK_START + (WARMUP + i * HOLD + PHASE) * PERIOD for i in range(count)]


# averager nodes of the clk and the clkb side: first section, then second
AVERAGER_NODES = (("xcore.xdet.midp", "xcore.avp"), ("xcore.xdet.midn", "xcore.avn"))
# bench switches that hold the averagers: 10 ohm on 0.25 pf is a 2.5 ps time constant,
# 1e12 ohm off leaks 1 pA; a hold ends over one clock edge
HOLD_ON_OHMS = 10
HOLD_OFF_OHMS = 1e12


def held_averagers(averages, releases, vdd, offset=0.0):
    """Bench sources that hold the averagers' sections at averages, the first sections
    until releases[0] and the second ones until releases[1], the second ones offset
    from each other by offset volts, clk side up.

    clk stands low for about a ns after the operating point, until dcc_adj passes its
    first edge, and from a plain start that moves avp - avn by some 60 mV (tt), which
    decays over the averagers' 20 ns. A first section let go once the clock runs
    starts its 190 mV ripple from the mean, off the ripple's phase, which moved avp - avn
    by some 10 mV when both sections were let go together (ss); it settles in its own
    1.75 ns while the second section is still held.
    """
    lines = ["* averagers held at their start until the clock path runs"]
    for k, release in enumerate(releases):
        lines.append(f"vhold{k} hold{k} 0 pwl(0 {vdd} {release:.4e} {vdd} {release + EDGE:.4e} 0)")
    lines.append(f".model hold_switch sw vt={vdd / 2:.4f} vh=0 ron={HOLD_ON_OHMS} "
                 f"roff={HOLD_OFF_OHMS:.0e}")
    for side, (level, nodes) in enumerate(zip(averages, AVERAGER_NODES)):
        shift = (0.0, offset / 2 if side == 0 else -offset / 2)
        for k, node in enumerate(nodes):
            lines.append(f"vstart{side}{k} start{side}{k} 0 {level + shift[k]:.4f}")
            lines.append(f"shold{side}{k} {node} start{side}{k} hold{k} 0 hold_switch")
    return lines


def duty_deck(model_lines, vdd, duty_in, codes, stop, averages, releases=None, offset=0.0):
    """The lane's clock path and its loads from the bench clock to the final mux clock
    pins and the DCC comparator, walking codes.

    averages gives the levels on the clk and the clkb side at which both sections of
    each averager start; with releases its first and second sections are held there
    until those times, the second ones offset volts apart (held_averagers).
    """
    if not 0.3 <= duty_in <= 0.7:
        raise ValueError(f"bench duty {duty_in} out of range")
    ends = change_times(len(codes))
    lines = ["* duty path"] + list(model_lines) + kit.level_includes(*clock_tb.levels())
    lines += [""] + clock_tb.path_lines(vdd, duty_in, [(0, codes[0])] + list(zip(ends, codes[1:])))
    if releases is None:
        starts = [f"v({node})={level:.4f}" for level, nodes in zip(averages, AVERAGER_NODES)
                  for node in reversed(nodes)]
        lines += ["", ".ic " + " ".join(starts)]
    else:
        lines += [""] + held_averagers(averages, releases, vdd, offset)

    # start the divider in dcc_adj in one of its two states. From a metastable operating
    # point it loses a period before clk runs, and the averagers take that kick as well
    inside = "xcore.xclocks.xdcc"
    lines.append(f".ic v({inside}.rise)={vdd} v({inside}.riseb)=0 v({inside}.fall)={vdd} "
                 f"v({inside}.fallb)=0")

    # the house options keep bypass, which costs a fifth less CPU here and puts the duty
    # at the pins about 0.09% higher than full evaluation does (tt, codes 61 to 67)
    vectors = " ".join(f"v({clock_tb.node(name)})" for name in WAVES)
    lines += ["", kit.TRAN_OPTIONS, ".control", "set num_threads=1", f"save {vectors}",
              f"tran 1p {stop:.4e} 0 {MAX_STEP:.1e}", "rusage all",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def period_mean(time, values, start, stop):
    """Mean of a piecewise-linear waveform from start to stop."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if time.size < 2 or time.shape != values.shape:
        raise ValueError("time and values must be equal vectors of two or more samples")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(points, time, values), points) / (stop - start))


def code_figures(time, clk, clkb, vdd, ends, settle=2):
    """Duty at vdd/2 and mean of clk and clkb over the last WINDOW periods of each code's
    hold.

    The divider in dcc_adj makes odd and even periods differ by up to 0.1% of duty, so
    the window spans two. ends holds the end of every code's hold, and the window must
    start settle periods or more after its code came in.
    """
    out = {key: [] for key in ("duty_clk", "duty_clkb", "mean_clk", "mean_clkb")}
    span = WINDOW * PERIOD
    for i, end in enumerate(ends):
        if i > 0 and end - span < ends[i - 1] + settle * PERIOD - 1e-12:
            raise ValueError(f"the hold ending at {end:.4g} s is shorter than {settle + WINDOW} periods")
        for name, wave in (("clk", clk), ("clkb", clkb)):
            out[f"duty_{name}"].append(high_fraction(time, wave, vdd / 2, end - span, end))
            out[f"mean_{name}"].append(period_mean(time, wave, end - span, end))
    return {key: np.array(values) for key, values in out.items()}


def walk(folder, model_lines, vdd, duty_in, codes, averages, name="walk"):
    """Duty and means at each code of one transient walk, the averagers started at
    averages; returns the code_figures dict."""
    folder = Path(folder)
    ends = change_times(len(codes))
    text = duty_deck(model_lines, vdd, duty_in, codes, ends[-1] + 0.1e-9, averages)
    (folder / "waves.txt").unlink(missing_ok=True)
    kit.run(text, folder, name)
    waves = clock_tb.read_path_waves(folder / "waves.txt", ["clk", "clkb"])
    return code_figures(waves["time"], waves["clk"], waves["clkb"], vdd, ends)


def merge(vdd, duty_in, walks, offset_mv, fine):
    """One record from walks given as (codes, code_figures) pairs; a code measured
    twice keeps its later value."""
    table = {}
    for codes, figures in walks:
        for i, code in enumerate(codes):
            table[int(code)] = {key: figures[key][i] for key in figures}
    codes = sorted(table)
    columns = {key: np.array([table[c][key] for c in codes])
               for key in ("duty_clk", "duty_clkb", "mean_clk", "mean_clkb")}
    return check(Blocks(vdd=vdd, duty_in=duty_in, codes=np.array(codes), offset_mv=offset_mv,
                        fine=list(fine), **columns))


def measure(folder, duty_in, corner=None, env=None, seed=None, offset_mv=None):
    """Duty path at a corner and sample, or at the signoff run's, for a bench clock of
    duty_in (a fraction), with the comparator offset, as a Blocks record.

    A coarse walk predicts where the search from mid-scale meets the flip of its decision,
    and fine walks measure every code around it, with the averagers started at the means
    found there, until one walk holds the flip. A transfer that folds over between
    coarse codes takes more than one. The offset comes from the comparator bench at the
    averagers' common mode unless it is given.
    """
    folder = Path(folder)
    model_lines, vdd = models(corner, env, seed)
    walks = [(COARSE, walk(folder / "coarse", model_lines, vdd, duty_in, COARSE, (vdd / 2, vdd / 2)))]
    blocks = merge(vdd, duty_in, walks, 0.0, [])

    center = crossing(blocks)
    if offset_mv is None:
        common = np.interp(MID if center is None else center, blocks.codes,
                           (blocks.mean_clk + blocks.mean_clkb) / 2)
        offset_mv = cmp_tb.offset_mv(folder / "offset", corner=corner, env=env, seed=seed,
                                     vcm=float(common))
    blocks.offset_mv = float(offset_mv)

    fine = []
    for attempt in range(FINE_WALKS):
        center = crossing(blocks)
        if center is None:
            center = 0 if 1000 * difference(blocks)[MID] > blocks.offset_mv else CODES - 1
        codes = outside_in(fine_codes(center))
        start = tuple(float(level[int(round(center))]) for level in levels(blocks))
        name = "fine" if attempt == 0 else f"fine_{attempt + 1}"
        walks.append((codes, walk(folder / name, model_lines, vdd, duty_in, codes, start)))
        fine += codes
        blocks = merge(vdd, duty_in, walks, blocks.offset_mv, sorted(set(fine)))
        found = crossing(blocks)
        if found is None or min(codes) < found < max(codes):
            return blocks
    raise RuntimeError(f"{FINE_WALKS} fine walks did not hold the flip, last seen near "
                       f"code {found:.1f}")
