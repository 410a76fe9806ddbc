#!/usr/bin/env python3
"""Bit balance of the final 2:1 mux alone: the even bit's share of the clock period at y.

python3 bench/final_mux_tb.py                          (as the signoff command bench)
python3 bench/final_mux_tb.py tt [--folder DIR]        (on the kit and the schematic)
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import cmp_tb, kit, measure, sources  # noqa: E402

ROOT = kit.ROOT
BUILD = ROOT / "build" / "final_mux"
SIGNOFF_KEYS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")

PERIOD = sources.PERIOD
EDGE = sources.EDGE
MAX_STEP = 2e-12

# drivers as ck_split's output stage and the retimer's, loads as the lane's wires
CLOCK_DRIVER_WN = 5
DATA_DRIVER_WN = 0.64
CLOCK_WIRE = "15f"
DATA_WIRE = "3f"
TAP_WIRE = "15f"
TAP_LINE = "100f"

# timeline in clock periods from the first edge at 0 s: settling, the even-high window,
# the swap of a and b, and the even-low window
SETTLE = 4
WINDOW = 6
SWAP = SETTLE + WINDOW
LOW_START = SWAP + 3
STOP_PERIODS = LOW_START + WINDOW + 0.5
PASS_PERIODS = SETTLE + 4.25
PASS_DUTY_PERIODS = 4

# source duty correction, count-limited. Each pin gets its own source duty, since the
# drivers rise slower than they fall: one complementary duty that put clk at 50% left
# clkb at 48.3% at tt, and the even bit while a is high at 53.5%.
PASSES = 4
PASS_TOLERANCE = 0.0001
DUTY_TOLERANCE = 0.0005
SOURCE_DUTY_RANGE = (0.4, 0.6)
PINS = ("clk", "clkb")

WAVES = ("clk", "clkb", "y", "yt", "yc")


def even_bit_share(time, y, clk, level, start, periods, even_high):
    """Percent of the clock period from the y crossing that starts the even bit to the one
    that ends it, over whole periods between clk rising crossings from the first at or after
    start.

    In every period y must cross level exactly twice, and the first crossing must go the
    way the even bit goes (up when it is high), else a ValueError is raised.
    """
    if int(periods) != periods or periods < 1:
        raise ValueError(f"{periods} periods is no window")
    rises = measure.crossings(time, clk, level, True)
    rises = rises[rises >= start]
    if rises.size < periods + 1:
        raise ValueError(f"clk rises {rises.size} times after {start:.4g} s, "
                         f"{periods + 1} are needed")
    rises = rises[:periods + 1]
    edges, rising = measure.crossing_edges(time, y, level)

    held = 0.0
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = (edges >= begin) & (edges < end)
        if inside.sum() != 2:
            raise ValueError(f"y crosses {level:.4g} V {inside.sum()} times in the clock "
                             f"period from {begin:.4g} s, not twice")
        (first, second), first_rises = edges[inside], rising[inside][0]
        if first_rises != bool(even_high):
            raise ValueError(f"y {'rises' if first_rises else 'falls'} after clk rises at "
                             f"{begin:.4g} s, where the even bit is "
                             f"{'high' if even_high else 'low'}")
        held += second - first
    return 100 * held / (rises[-1] - rises[0])


def swing_check(time, waves, vdd, start, stop, share=0.1):
    """Raise unless each waveform reaches within share*vdd of both rails from start to stop."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError(f"no samples from {start:.4g} to {stop:.4g} s")
    for name, wave in waves.items():
        low, high = float(np.min(wave[inside])), float(np.max(wave[inside]))
        if not (low < share * vdd and high > (1 - share) * vdd):
            raise ValueError(f"{name} swings only {low:.3f} to {high:.3f} V")


def window_start(first_period):
    """A quarter period before a window's first nominal clk rise, so that rise is found first."""
    return (first_period - 0.25) * PERIOD


def balance_figures(time, waves, vdd):
    """Even bit share at each polarity and the pin duties from the final run's waveforms."""
    level = vdd / 2
    high = even_bit_share(time, waves["y"], waves["clk"], level, window_start(SETTLE), WINDOW, True)
    low = even_bit_share(time, waves["y"], waves["clk"], level, window_start(LOW_START), WINDOW, False)
    duties, _ = measure.clock_duties(time, {"clk": waves["clk"], "clkb": waves["clkb"]}, level,
                                     SETTLE * PERIOD, PERIOD, LOW_START + WINDOW - SETTLE)
    swing_check(time, {name: waves[name] for name in ("y", "yt", "yc")}, vdd,
                SETTLE * PERIOD, (LOW_START + WINDOW) * PERIOD)
    return {"even_bit_high_pct": high, "even_bit_low_pct": low,
            "clk_duty_pct": 100 * duties["clk"], "clkb_duty_pct": 100 * duties["clkb"]}


def next_duty(history, target=0.5):
    """Source duty for the next pass from (source duty, pin duty) pairs: a step of the pin's
    error for the first, secant steps after it."""
    if not history:
        return target
    source, pin = history[-1]
    if len(history) == 1:
        return source + target - pin
    previous_source, previous_pin = history[-2]
    if pin == previous_pin:
        raise ValueError(f"a pin stayed at {100 * pin:.3f}% for source duties "
                         f"{100 * previous_source:.3f} and {100 * source:.3f}%")
    return source + (target - pin) * (source - previous_source) / (pin - previous_pin)


def correct_duties(pin_duties, names=PINS, passes=PASSES, tolerance=PASS_TOLERANCE,
                   limit=DUTY_TOLERANCE):
    """Source duties that put every pin at 50%, in at most passes calls of pin_duties, which
    maps source duties by pin name to the pins' duties.

    Each pin's source takes its own secant steps. Stops at the first pass with every pin
    within tolerance. Returns the source and pin duties of the pass whose worst pin is
    closest to 50%, and the passes used; raises when that pin is beyond limit, or a step
    leaves the sources' range.
    """
    history = []
    for _ in range(passes):
        sources = {name: next_duty([(s[name], p[name]) for s, p in history]) for name in names}
        for name, duty in sources.items():
            if not SOURCE_DUTY_RANGE[0] <= duty <= SOURCE_DUTY_RANGE[1]:
                raise ValueError(f"{name} source duty {100 * duty:.2f}% is outside "
                                 f"{100 * SOURCE_DUTY_RANGE[0]:g} to "
                                 f"{100 * SOURCE_DUTY_RANGE[1]:g}%")
        pins = pin_duties(sources)
        history.append((sources, {name: float(pins[name]) for name in names}))
        if worst_error(history[-1][1]) <= tolerance:
            break
    sources, pins = min(history, key=lambda entry: worst_error(entry[1]))
    if worst_error(pins) > limit:
        text = ", ".join(f"{name} {100 * duty:.3f}%" for name, duty in pins.items())
        raise ValueError(f"the pins are at {text} after {len(history)} passes")
    return sources, pins, len(history)


def worst_error(pins):
    return max(abs(duty - 0.5) for duty in pins.values())


def clock_sources(vdd, duties):
    """Driver inputs with equal edges: clk_in falls and clkb_in rises at 0 s, and each
    returns after its own share of the period at vdd/2, clk_in low for duties["clk"] and
    clkb_in low for duties["clkb"]."""
    clk_width = duties["clk"] * PERIOD - EDGE
    clkb_width = (1 - duties["clkb"]) * PERIOD - EDGE
    return [f"vclk_in clk_in 0 pulse({vdd} 0 0 {EDGE:.3g} {EDGE:.3g} {clk_width:.6e} {PERIOD:.3g})",
            f"vclkb_in clkb_in 0 pulse(0 {vdd} 0 {EDGE:.3g} {EDGE:.3g} {clkb_width:.6e} {PERIOD:.3g})"]


def data_sources(vdd, duties):
    """Driver inputs of a and b: a = 1, b = 0 at first, each swapped a quarter period after
    the clock edge that deselects it (a after clk falls, then b after clk rises)."""
    a_change = (SWAP + duties["clk"] + 0.25) * PERIOD - EDGE / 2
    b_change = (SWAP + 1.25) * PERIOD - EDGE / 2
    return [f"va_in a_in 0 pwl(0 0 {a_change:.6e} 0 {a_change + EDGE:.6e} {vdd})",
            f"vb_in b_in 0 pwl(0 {vdd} {b_change:.6e} {vdd} {b_change + EDGE:.6e} 0)"]


def deck(model_lines, vdd, duties, stop):
    lines = ["* final mux bit balance", *model_lines,
             f".include {ROOT}/spice/tap_split.spice", cmp_tb.BENCH_CELLS,
             f"vsup vdd 0 {vdd}",
             "", "* clock drivers as ck_split's output stage, and the clock wires",
             *clock_sources(vdd, duties),
             f"xdrv_clk clk_in clk vdd 0 bench_inv wn={CLOCK_DRIVER_WN}",
             f"xdrv_clkb clkb_in clkb vdd 0 bench_inv wn={CLOCK_DRIVER_WN}",
             f"cw_clk clk 0 {CLOCK_WIRE}", f"cw_clkb clkb 0 {CLOCK_WIRE}",
             "", "* data drivers as the retimer's output stage, and their wires",
             *data_sources(vdd, duties),
             f"xdrv_a a_in a vdd 0 bench_inv wn={DATA_DRIVER_WN}",
             f"xdrv_b b_in b vdd 0 bench_inv wn={DATA_DRIVER_WN}",
             f"cw_a a 0 {DATA_WIRE}", f"cw_b b 0 {DATA_WIRE}",
             "", "xdut a b clk clkb y vdd 0 final_mux",
             "", "* tap line and tap splitter",
             f"cw_y y 0 {TAP_WIRE}",
             "xsplit y yt yc vdd 0 tap_split",
             f"cw_yt yt 0 {TAP_LINE}", f"cw_yc yc 0 {TAP_LINE}",
             "", kit.TRAN_OPTIONS,
             f".tran 1p {stop:.6e} 0 {MAX_STEP:.1e}",
             ".control", "set num_threads=1", "run", "option numdgt=9",
             f"wrdata waves.txt {' '.join(f'v({name})' for name in WAVES)}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, model_lines, vdd, duties, stop):
    folder = Path(folder)
    (folder / "waves.txt").unlink(missing_ok=True)
    kit.run(deck(model_lines, vdd, duties, stop), folder, name)
    time, columns = measure.read_wrdata(folder / "waves.txt", [f"v({n})" for n in WAVES],
                                        window=(0, stop))
    (folder / "waves.txt").rename(folder / f"{name}_waves.txt")
    return time, {n: columns[f"v({n})"] for n in WAVES}


def run(folder, model_lines, vdd):
    """Duty passes, then the final run at the sources' corrected duties."""
    folder = Path(folder)
    count = 0

    def pin_duties(duties):
        nonlocal count
        count += 1
        time, waves = simulate(folder, f"pass{count}", model_lines, vdd, duties,
                               PASS_PERIODS * PERIOD)
        found, _ = measure.clock_duties(time, {name: waves[name] for name in PINS}, vdd / 2,
                                        SETTLE * PERIOD, PERIOD, PASS_DUTY_PERIODS)
        return found

    duties, _, used = correct_duties(pin_duties)
    time, waves = simulate(folder, "final", model_lines, vdd, duties, STOP_PERIODS * PERIOD)
    figures = balance_figures(time, waves, vdd)
    for name in PINS:
        if abs(figures[f"{name}_duty_pct"] - 50) > 100 * DUTY_TOLERANCE:
            raise ValueError(f"{name} is at {figures[f'{name}_duty_pct']:.3f}% in the final run")
    figures.update({f"{name}_source_duty_pct": 100 * duties[name] for name in PINS})
    figures["duty_passes"] = used
    return figures


def report(figures, cpu):
    """Figure lines: the even bit share once per polarity under the row's name, then the rest."""
    lines = [f"even_bit_pct = {figures['even_bit_high_pct']:.3f}",
             f"even_bit_pct = {figures['even_bit_low_pct']:.3f}"]
    for name in ("even_bit_high_pct", "even_bit_low_pct", "clk_duty_pct", "clkb_duty_pct",
                 "clk_source_duty_pct", "clkb_source_duty_pct"):
        lines.append(f"{name} = {figures[name]:.3f}")
    lines += [f"duty_passes = {figures['duty_passes']:d}", f"cpu_s = {cpu:.1f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("corner", nargs="?", help="a locked corner or a crossing")
    parser.add_argument("--corner", dest="corner_option", help="the same as the positional corner")
    parser.add_argument("--folder", type=Path, help="run folder, build/final_mux/<corner> by default")
    args = parser.parse_args(argv)
    corner = args.corner or args.corner_option

    if corner is None:
        missing = [name for name in SIGNOFF_KEYS if not os.environ.get(name)]
        if missing:
            sys.exit(f"final mux bench: give a corner, or run under signoff "
                     f"(missing {' '.join(missing)})")
        model_lines, vdd = kit.model_lines(["final_mux"], env=os.environ)
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        try:
            kit.corner_settings(corner)
        except KeyError as error:
            parser.error(str(error))
        model_lines, vdd = kit.model_lines(["final_mux"], corner)
        folder = args.folder or BUILD / corner

    try:
        figures = run(folder, model_lines, vdd)
    except (RuntimeError, ValueError) as error:
        print(f"final mux bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(figures, kit.thread_cpu())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
