#!/usr/bin/env python3
"""Input-referred offset of the calibration comparator, and the vdd/2 reference divider.

python3 bench/cmp_tb.py      (tt, ss and ff, nominal and mismatch samples 1 to 5)
"""

import re
import sys
import time
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import kit

ROOT = kit.ROOT
BUILD = ROOT / "build" / "cmp"
LEAVES = ("cmp", "ref_div")

PERIOD = 12.8e-9
EDGE = 100e-12
FIRST_STROBE = 2e-9
SOURCE_OHMS = 50
INPUT_OHMS = 1000
STEP_EDGE = 100e-12
# a new input level lands this long after the strobe falls, well inside precharge
LEVEL_DELAY = 1.5e-9
# out is read this long before the next rising strobe, after a whole precharge phase
READ_AHEAD = 1e-9
MAX_STEP = 200e-12
WARMUP = 2

COARSE_SPAN_MV = 40.0
COARSE_STEP_MV = 2.0
FINE_STEP_MV = 0.1
CHATTER_MV = 0.5
OFFSET_LIMIT_MV = 10.0
# the divider holds 0.5% of the impedance budget, and a replica balanced on ref
# moves twice as far as ref
REF_LIMIT_PCT = 0.25
SAMPLES = range(1, 6)

BENCH_CELLS = """
.subckt bench_inv a y vdd vss wn=0.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bench_inv
"""


def models(corner=None, env=None, seed=None):
    return kit.model_lines(LEAVES, corner, env, seed)


def staircase(low_mv, high_mv, step_mv):
    """Differential input levels up from low to high and back down, one per decision."""
    if not step_mv > 0 or not high_mv > low_mv:
        raise ValueError(f"no staircase from {low_mv} to {high_mv} mV in {step_mv} mV steps")
    count = int(round((high_mv - low_mv) / step_mv))
    up = low_mv + step_mv * np.arange(count + 1)
    return np.concatenate([up, up[-2::-1]])


def strobe_rise(k):
    return FIRST_STROBE + k * PERIOD


def read_time(k):
    return strobe_rise(k + 1) - READ_AHEAD


def pwl_text(points):
    return " ".join(f"{t:.5e} {v:.7f}" for t, v in points)


def level_sources(levels_mv, vcm):
    """PWL sources for inp and inn about vcm; level k holds through the decision at strobe k."""
    points_p, points_n = [], []
    for k, level in enumerate(levels_mv):
        vp, vn = vcm + level / 2e3, vcm - level / 2e3
        start = 0.0 if k == 0 else strobe_rise(k) - PERIOD / 2 + LEVEL_DELAY
        if k:
            points_p.append((start - STEP_EDGE, points_p[-1][1]))
            points_n.append((start - STEP_EDGE, points_n[-1][1]))
        points_p.append((start, vp))
        points_n.append((start, vn))
    return [f"vinp inp_src 0 pwl({pwl_text(points_p)})", f"vinn inn_src 0 pwl({pwl_text(points_n)})"]


def deck(model_lines, vdd, levels_mv, vcm=None, added_offset_mv=0.0):
    """Comparator on a staircase of differential levels, strobed at the ck78 rate.

    The strobe comes from a 50 ohm pulse through two kit inverters, out drives a
    kit inverter like a synchroniser's first flop, and both inputs see the same
    source resistance, so the comparator's kickback stays common mode.
    added_offset_mv puts an ideal bench source in series with inp that lowers it by
    that much, which raises the measured offset by exactly that amount.
    """
    vcm = vdd / 2 if vcm is None else vcm
    stop = strobe_rise(len(levels_mv))
    lines = ["* comparator offset staircase"] + list(model_lines) + [BENCH_CELLS]
    lines += [f"vdd vdd 0 {vdd}", "vss vss 0 0", ""]

    lines.append("* strobe, ck78 through a buffer")
    lines.append(f"vstrobe strobe_src 0 pulse(0 {vdd} {FIRST_STROBE - 2 * EDGE:.4e} {EDGE:.1e} {EDGE:.1e} "
                 f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})")
    lines.append(f"rstrobe strobe_src strobe_in {SOURCE_OHMS}")
    lines.append("xbuf1 strobe_in strobe_b vdd vss bench_inv wn=0.42")
    lines.append("xbuf2 strobe_b strobe vdd vss bench_inv wn=1")
    lines.append("cw_strobe strobe vss 5f")
    lines.append("")

    lines.append("* inputs")
    lines += level_sources(levels_mv, vcm)
    lines.append(f"voffset inp_src inp_off {added_offset_mv * 1e-3:.7f}")
    lines.append(f"rinp inp_off inp {INPUT_OHMS}")
    lines.append(f"rinn inn_src inn {INPUT_OHMS}")
    lines.append("")

    lines.append("xcmp inp inn strobe out vdd vss cmp")
    lines.append("xsync out sync vdd vss bench_inv wn=0.42")
    lines.append("cw_out out vss 10f")

    # the latch starts from a sub-mV imbalance on 1.8 V nodes, and at the default
    # reltol the time-step error alone flips decisions within 0.2 mV of the trip
    lines += ["", ".options reltol=1e-4", f".tran 10p {stop:.5e} 0 {MAX_STEP:.1e}",
              ".control", "set num_threads=1", "run"]
    lines += [f"meas tran out_{k} find v(out) at={read_time(k):.5e}" for k in range(len(levels_mv))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def decisions(log, count, vdd):
    """The comparator's decision at each strobe from the log's out_k lines, 1 when out is high.

    Every line must be there exactly once and out must sit at a logic level.
    """
    found = {}
    for m in re.finditer(r"^\s*out_(\d+)\s*=\s*(\S+)", log, re.M):
        k = int(m.group(1))
        if k in found:
            raise RuntimeError(f"out_{k} is given twice")
        try:
            found[k] = float(m.group(2))
        except ValueError:
            raise RuntimeError(f"out_{k} is not a number: {m.group(2)}") from None
    missing = [k for k in range(count) if k not in found]
    if missing:
        raise RuntimeError(f"{len(missing)} of {count} decisions missing from the log, first out_{missing[0]}")
    if len(found) != count:
        raise RuntimeError(f"the log holds {len(found)} decisions, not {count}")
    out = []
    for k in range(count):
        v = found[k]
        if v > 0.8 * vdd:
            out.append(1)
        elif v < 0.2 * vdd:
            out.append(0)
        else:
            raise RuntimeError(f"out_{k} = {v:.3f} V is no logic level")
    return out


def trip_points(levels_mv, outs):
    """Switching level of the rising and the falling half of a staircase, in mV.

    Each half must start on one side and end on the other, 0 to 1 going up and back
    to 0 going down. Decisions that alternate near the trip are allowed over at most
    CHATTER_MV, and the trip is then placed by the count of decisions on each side.
    """
    levels = np.asarray(levels_mv, float)
    outs = np.asarray(outs, int)
    if levels.size != outs.size or levels.size < 4:
        raise ValueError("levels and decisions must be equal lists of four or more")
    top = int(levels.argmax())
    halves = {"up": (levels[:top + 1], outs[:top + 1], 1), "down": (levels[top:], outs[top:], -1)}
    trips = {}
    for name, (lv, dec, direction) in halves.items():
        if np.any(np.diff(lv) * direction <= 0):
            raise ValueError(f"the {name} half of the staircase is not monotonic")
        before, after = (0, 1) if direction > 0 else (1, 0)
        if dec[0] != before or dec[-1] != after:
            if dec[0] == after and dec[-1] == before:
                raise ValueError(f"the {name} half turns the wrong way: a swapped input or output")
            raise ValueError(f"the {name} half does not turn over inside {lv.min():.2f} to {lv.max():.2f} mV")
        first_after = np.flatnonzero(dec == after)[0]
        last_before = np.flatnonzero(dec == before)[-1]
        if last_before > first_after and abs(lv[last_before] - lv[first_after]) > CHATTER_MV:
            raise ValueError(f"the {name} half turns over back and forth across "
                             f"{abs(lv[last_before] - lv[first_after]):.2f} mV")
        i = int(np.count_nonzero(dec == before))
        trips[name] = float(lv[i - 1] + lv[i]) / 2
    return trips["up"], trips["down"]


def staircase_run(folder, model_lines, vdd, levels_mv, vcm, added_offset_mv):
    """Rising and falling trips of one staircase run. The first level is held for
    WARMUP extra decisions, which are dropped, while the inputs' kickback settles."""
    held = [levels_mv[0]] * WARMUP + list(levels_mv)
    text = deck(model_lines, vdd, held, vcm, added_offset_mv)
    log = kit.run(text, folder, "cmp")
    return trip_points(levels_mv, decisions(log, len(held), vdd)[WARMUP:])


def switching_point_mv(folder, model_lines, vdd, vcm=None, added_offset_mv=0.0):
    """Offset from a coarse staircase over +/-40 mV and a fine one over the coarse turns,
    averaging the rising and falling trips of the fine staircase."""
    folder = Path(folder)
    coarse = staircase(-COARSE_SPAN_MV, COARSE_SPAN_MV, COARSE_STEP_MV)
    up, down = staircase_run(folder / "coarse", model_lines, vdd, coarse, vcm, added_offset_mv)
    low = min(up, down) - COARSE_STEP_MV
    high = max(up, down) + COARSE_STEP_MV
    fine = staircase(low, high, FINE_STEP_MV)
    up, down = staircase_run(folder / "fine", model_lines, vdd, fine, vcm, added_offset_mv)
    return (up + down) / 2


def offset_mv(folder, corner=None, env=None, seed=None, vcm=None):
    """Input-referred offset in mV, positive when inp must exceed inn by that much for out
    to go high. With env the deck runs on the signoff header and netlist, which carry
    the corner and the sample, otherwise on the kit at corner with mismatch sample seed.
    vcm defaults to vdd/2."""
    lines, vdd = models(corner, env, seed)
    return switching_point_mv(folder, lines, vdd, vcm)


def ref_deck(model_lines, vdd):
    lines = ["* vdd/2 reference"] + list(model_lines)
    lines += [f"vdd vdd 0 {vdd}", "vss vss 0 0", "xref ref vdd vss ref_div",
              ".control", "set num_threads=1", "op",
              "let ref_v = v(ref)", "let ref_ua = -1e6*i(vdd)", "print ref_v ref_ua",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ref_parse(log, vdd):
    """Reference voltage, its error against vdd/2 in mV and %, and the divider current in uA."""
    found = kit.figures(log)
    for name in ("ref_v", "ref_ua"):
        if name not in found:
            raise RuntimeError(f"no {name} line in the reference log")
    if not 0 < found["ref_v"] < vdd or not found["ref_ua"] > 0:
        raise RuntimeError(f"reference at {found['ref_v']} V drawing {found['ref_ua']} uA is no divider")
    error = found["ref_v"] - vdd / 2
    return dict(ref_v=found["ref_v"], error_mv=1e3 * error, error_pct=100 * error / (vdd / 2),
                current_ua=found["ref_ua"])


def ref_figures(folder, corner=None, env=None, seed=None):
    lines, vdd = models(corner, env, seed)
    return ref_parse(kit.run(ref_deck(lines, vdd), folder, "ref"), vdd)


def worst(figures):
    """Name and value of the figure of largest magnitude."""
    if not figures:
        raise ValueError("no figures")
    name = max(figures, key=lambda k: abs(figures[k]))
    return name, figures[name]


def main():
    wall = time.time()
    offsets, ref_errors = {}, {}
    for corner in ("tt", "ss", "ff"):
        for seed in (None, *SAMPLES):
            tag = corner if seed is None else f"{corner}_seed{seed}"
            folder = BUILD / "runs" / tag
            offsets[tag] = offset_mv(folder / "offset", corner, seed=seed)
            ref = ref_figures(folder / "ref", corner, seed=seed)
            ref_errors[tag] = ref["error_pct"]
            print(f"offset_mv_{tag} = {offsets[tag]:.2f}")
            print(f"ref_error_mv_{tag} = {ref['error_mv']:.3f}")
            print(f"ref_current_ua_{tag} = {ref['current_ua']:.2f}")

    offset_tag, offset = worst(offsets)
    ref_tag, ref_error = worst(ref_errors)
    print(f"offset_worst_mv = {offset:.2f}")
    print(f"offset_sample_sigma_mv = {np.std([offsets[t] for t in offsets if 'seed' in t], ddof=1):.2f}")
    print(f"ref_error_worst_pct = {ref_error:.4f}")
    print(f"worst offset at {offset_tag}, worst reference at {ref_tag}, cpu {time.time() - wall:.0f} s")
    failed = False
    if abs(offset) > OFFSET_LIMIT_MV:
        print(f"offset beyond the {OFFSET_LIMIT_MV:g} mV budget at {offset_tag}")
        failed = True
    if abs(ref_error) > REF_LIMIT_PCT:
        print(f"reference beyond the {REF_LIMIT_PCT:g}% budget at {ref_tag}")
        failed = True
    print("comparator and reference against budget: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
