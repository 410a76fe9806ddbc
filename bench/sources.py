"""Bench sources of the lane: the 1.25 GHz bench clock, the divider reset and the word lines,
with d's window that the word lines keep."""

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
# the flow times the logic at its slow and fast libraries only, and the skewed
# processes lie between them, so they take the later edge, the one the 16:8 latch can miss
LATEST_PROCESSES = ("ss", "tt", "sf", "fs")
EARLIEST_PROCESSES = ("ff",)

# the lane's d against the edge it was placed from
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
    """d's arrival after the ck156 rising edge at a process: the latest at ss, tt and the
    skewed processes, the earliest at ff."""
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
