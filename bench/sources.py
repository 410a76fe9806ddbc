"""Bench sources of the lane: the 1.25 GHz bench clock, the divider reset and the word lines,
and the lane's own ck156 edge at a corner that the word lines count from.

python3 bench/sources.py CORNER runs the edge run at a corner of the limits or a crossing.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import kit, measure, prbs  # noqa: E402

UI = 400e-12
PERIOD = 2 * UI
EDGE = 60e-12
WORD_PERIOD = 16 * UI
RESET_RELEASE = 2.0e-9
PRBS_SEED = 0x7F

D_WINDOW = kit.ROOT / "flow" / "d_window.tcl"
WINDOW_KEYS = ("d_latest_ns", "d_earliest_ns")
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
LATEST_PROCESSES = ("ss", "tt")
EARLIEST_PROCESSES = ("ff",)

# edge run
EDGE_LEVELS = ("clock_ffe", "tree16", "tap_buffers")
EDGE_DCC_CODE = 64
EDGE_SUPPLIES = ("vclk", "vdiv", "vdcc", "vtree", "vdrv")
EDGE_CLOCKS = ("ck156", "ck156b")
# the second ck156 rising edge comes at 11.31 ns at ss, the slowest corner
EDGE_STOP = 11.6e-9
LANE_MAX_STEP = 20e-12
# at ff the dividers' reset lets go only 115 ps ahead of the ckr edge that starts them,
# and the first ck156 rise then comes 18 ps late (2 to 7 ps off at tt, ss and ss_cold).
# The word lines change after the second rise and later ones, so they count from the
# second rise less one period, and the first rise only has to lie near it
EDGE_PERIOD_TOLERANCE = 25e-12
STOP_GUARD = 1e-12
ARRIVAL_TOLERANCE = 20e-12


@dataclass(frozen=True)
class Window:
    """d's arrival window in seconds after the ck156 rising edge at its port."""
    latest: float
    earliest: float


def read_window(path=D_WINDOW):
    """The two settings of d's window from the flow's Tcl file, in seconds. Only comments,
    blank lines and exactly one 'set d_latest_ns X' and one 'set d_earliest_ns Y' may stand in it."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no d window file {path}")
    found = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{number}"
        m = re.fullmatch(r"set\s+(\S+)\s+(\S+)", line)
        if not m or m.group(1) not in WINDOW_KEYS:
            raise ValueError(f"{where}: not a setting of {' or '.join(WINDOW_KEYS)}: {line!r}")
        key, value = m.groups()
        if key in found:
            raise ValueError(f"{where}: {key} is set twice")
        if not re.fullmatch(NUMBER, value):
            raise ValueError(f"{where}: {key} is {value!r}, not a number")
        found[key] = float(value)
    missing = [key for key in WINDOW_KEYS if key not in found]
    if missing:
        raise ValueError(f"{path}: no setting of {' and '.join(missing)}")
    for key, value in found.items():
        if not (math.isfinite(value) and 0 <= value <= WORD_PERIOD * 1e9):
            raise ValueError(f"{path}: {key} {value:g} ns is outside 0 to {WORD_PERIOD * 1e9:g} ns")
    latest, earliest = found["d_latest_ns"], found["d_earliest_ns"]
    if not earliest < latest:
        raise ValueError(f"{path}: d_earliest_ns {earliest:g} is not before d_latest_ns {latest:g}")
    return Window(latest=latest * 1e-9, earliest=earliest * 1e-9)


def arrival(process, window=None):
    """d's arrival after the ck156 rising edge at a process: the latest at ss and tt, the
    earliest at ff."""
    window = read_window() if window is None else window
    if process in LATEST_PROCESSES:
        return window.latest
    if process in EARLIEST_PROCESSES:
        return window.earliest
    raise ValueError(f"process {process!r} takes neither edge of d's window")


def bench_clock(vdd, duty=0.5):
    """The bench clock from 50 ohm with 60 ps edges, rising from t = 0, duty at vdd/2."""
    if not 0.3 <= duty <= 0.7:
        raise ValueError(f"bench clock duty {duty} is outside 0.3 to 0.7")
    return ["* bench clock, 50 ohm, 60 ps edges",
            f"vck ck_src 0 pulse(0 {vdd} 0 {EDGE:.3g} {EDGE:.3g} {duty * PERIOD - EDGE:.4e} {PERIOD:.3g})",
            "rck ck_src ck_in 50"]


def divider_reset(vdd):
    return ["* divider reset",
            f"vrst rst_src 0 pwl(0 {vdd} {RESET_RELEASE} {vdd} {RESET_RELEASE + EDGE} 0)",
            "rrst rst_src rst 200"]


def word_lines(vdd, words, edge, arrival):
    """The 16 word lines from 100 ohm with 60 ps edges. Word 0 stands from the start, and
    word k changes with its midpoint at edge + k ck156 periods + arrival, edge being the
    first rising edge of the steady ck156."""
    if not edge > 0:
        raise ValueError(f"ck156 edge at {edge} s")
    if not 0 <= arrival < WORD_PERIOD:
        raise ValueError(f"arrival of {arrival} s is outside a ck156 period")
    start = edge + arrival - EDGE / 2
    lines = [f"* prbs words, changing {arrival * 1e9:g} ns after each ck156 rising edge, "
             "100 ohm and 60 ps edges"]
    for bit in range(16):
        values = prbs.word_bits(words, bit)
        lines.append(f"vd{bit} dsrc{bit} 0 " + prbs.pwl(values, WORD_PERIOD, start, EDGE, vdd))
        lines.append(f"rd{bit} dsrc{bit} d{bit} 100")
    return lines


def serialiser_sources(vdd, words, edge, arrival, duty=0.5):
    """Bench clock, divider reset and the 16 word lines, as the logic would drive them."""
    return (bench_clock(vdd, duty) + [""] + divider_reset(vdd) + [""]
            + word_lines(vdd, words, edge, arrival))


def edge_leaves():
    """Leaf cells of the edge run's levels."""
    out = []
    for level in EDGE_LEVELS:
        out += [cell for cell in kit.level_parts(level)[1] if cell not in out]
    return out


def edge_deck(model_lines, vdd, stop=EDGE_STOP, options=kit.TRAN_OPTIONS, max_step=LANE_MAX_STEP):
    """The lane's clock path and its loads from the bench clock and divider reset, d held
    low; options None leaves ngspice's defaults."""
    lines = ["* the lane's first two ck156 rising edges after the divider reset"]
    lines += list(model_lines) + kit.level_includes(*EDGE_LEVELS)
    lines += ["", "* supplies"] + [f"{s} {s} 0 {vdd}" for s in EDGE_SUPPLIES] + ["vss vss 0 0"]
    lines += [""] + bench_clock(vdd) + [""] + divider_reset(vdd)

    bits = " ".join("vdcc" if (EDGE_DCC_CODE >> b) & 1 else "vss" for b in range(7))
    lines += ["", "* clock path, retimer, final muxes and duty detector, and the tree",
              f"xcore ck_in rst {bits} even odd pre main post",
              "+ ck625 ck625b ck312 ck312b ck156 ck156b ck78 dcc_cmp vtree vclk vdiv vdcc vss clock_ffe",
              "xtree " + " ".join(["vss"] * 16),
              "+ ck156 ck156b ck312 ck312b ck625 ck625b even odd vtree vss tree16",
              "xtaps pre main post pre_t pre_c main_t main_c post_t post_c vdrv vss tap_buffers"]

    vectors = " ".join(f"v({clock})" for clock in EDGE_CLOCKS)
    lines += [""] + ([options] if options else [])
    lines += [".control", "set num_threads=1", f"save {vectors}",
              f"tran 2p {stop:.4e} 0 {max_step:.3g}", f"wrdata clocks.txt {vectors}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ck156_edges(time, ck156, vdd, stop=EDGE_STOP):
    """The first two ck156 rising edges at vdd/2 after the divider reset's release, the
    second one ck156 period after the first within EDGE_PERIOD_TOLERANCE."""
    time = np.asarray(time, float)
    if time.size < 2 or time[-1] < stop - STOP_GUARD:
        raise ValueError(f"the edge run ends at {time[-1] if time.size else 0:.4g} s, "
                         f"not at its stop {stop:.4g} s")
    rises = measure.crossings(time, ck156, vdd / 2, True)
    rises = rises[rises > RESET_RELEASE]
    if rises.size < 2:
        raise ValueError(f"{rises.size} ck156 rising edges after the reset by {stop:.4g} s, "
                         "two are needed")
    period = rises[1] - rises[0]
    if abs(period - WORD_PERIOD) > EDGE_PERIOD_TOLERANCE:
        raise ValueError(f"the first ck156 period is {period * 1e9:.4f} ns, "
                         f"not {WORD_PERIOD * 1e9:g} ns")
    return float(rises[0]), float(rises[1])


def steady_edge(time, ck156, vdd, stop=EDGE_STOP):
    """The first rising edge of the lane's steady ck156: its second rise after the reset
    less one ck156 period."""
    return ck156_edges(time, ck156, vdd, stop)[1] - WORD_PERIOD


def edge_run(folder, corner=None, env=None, options=kit.TRAN_OPTIONS, max_step=LANE_MAX_STEP):
    """ck156 and ck156b of the edge run at a corner of the kit or of a signoff run, with
    the supply."""
    model_lines, vdd = kit.model_lines(edge_leaves(), corner=corner, env=env)
    folder = Path(folder)
    (folder / "clocks.txt").unlink(missing_ok=True)
    kit.run(edge_deck(model_lines, vdd, options=options, max_step=max_step), folder, "edge")
    time, waves = measure.read_wrdata(folder / "clocks.txt", list(EDGE_CLOCKS))
    return time, waves, vdd


def ck156_edge(folder, corner=None, env=None, options=kit.TRAN_OPTIONS, max_step=LANE_MAX_STEP):
    """The first rising edge of the lane's steady ck156 after the divider reset, under a
    deck's own integration settings."""
    time, waves, vdd = edge_run(folder, corner, env, options, max_step)
    return steady_edge(time, waves["ck156"], vdd)


def word_arrivals(time, ck156, lines, vdd):
    """Delay of every change of the word lines at vdd/2 after the ck156 rising edge before
    it; lines maps names to waveforms on the time axis of ck156."""
    if not lines:
        raise ValueError("no word lines to measure")
    rises = measure.crossings(time, ck156, vdd / 2, True)
    delays = []
    for name, wave in lines.items():
        changes = np.sort(np.concatenate([measure.crossings(time, wave, vdd / 2, True),
                                          measure.crossings(time, wave, vdd / 2, False)]))
        if changes.size == 0:
            raise ValueError(f"{name} never changes")
        index = np.searchsorted(rises, changes) - 1
        if np.any(index < 0):
            raise ValueError(f"{name} changes at {changes[0]:.4g} s, before ck156 first rises")
        delay = changes - rises[index]
        if np.any(delay >= WORD_PERIOD):
            raise ValueError(f"{name} changes {delay.max() * 1e9:.3f} ns after the ck156 "
                             "rising edge before it, so an edge is missing")
        delays.append(delay)
    return np.concatenate(delays)


def d_arrival(time, ck156, lines, vdd, target):
    """The word line delay after ck156 rising that lies furthest from target."""
    delays = word_arrivals(time, ck156, lines, vdd)
    return float(delays[np.argmax(np.abs(delays - target))])


def main(argv=None):
    parser = argparse.ArgumentParser(description="the lane's first ck156 rising edges at a corner")
    parser.add_argument("corner", choices=sorted(kit.CORNERS) + sorted(kit.CROSSINGS))
    parser.add_argument("--max-step", type=float, default=LANE_MAX_STEP * 1e12,
                        help="largest time step in ps, under the lane's options")
    args = parser.parse_args(argv)
    folder = kit.ROOT / "build" / "edge" / f"{args.corner}_{args.max_step:g}p"
    before = kit.thread_cpu()
    time, waves, vdd = edge_run(folder, corner=args.corner, max_step=args.max_step * 1e-12)
    first, second = ck156_edges(time, waves["ck156"], vdd)
    print(f"ck156_edge_ns = {(second - WORD_PERIOD) * 1e9:.4f}")
    print(f"ck156_first_rise_ns = {first * 1e9:.4f}")
    print(f"ck156_first_period_ns = {(second - first) * 1e9:.4f}")
    print(f"edge_cpu_s = {kit.thread_cpu() - before:.0f}")


if __name__ == "__main__":
    main()
