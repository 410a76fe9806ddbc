"""dcc_adj trim range and step per corner from a code walk on a running 50% clock."""

import sys
import time
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import clock_tb, kit

ROOT = kit.ROOT
PERIOD = clock_tb.PERIOD
HOLD = 5
FIRST_CHANGE = 4.3e-9
STEP_LIMIT = 0.45
RANGE_LIMIT = 14.0
DCC_INCLUDES = ["ck_rx", "dcc_adj", "ck_split"]


def schedule(codes):
    return [(0, codes[0])] + [(FIRST_CHANGE + (i - 1) * HOLD * PERIOD, code)
                              for i, code in enumerate(codes) if i > 0]


def deck(corner, codes, duty=0.5):
    header, c = kit.header(corner)
    vdd = c["vdd"]
    stop = FIRST_CHANGE + (len(codes) - 1) * HOLD * PERIOD + 0.2e-9
    lines = [f"* dcc_adj code walk {corner}", header]
    lines += [f".include {ROOT}/spice/{cell}.spice" for cell in DCC_INCLUDES]
    lines.append(clock_tb.LOADS)
    lines += [f"vclk vclk 0 {vdd}", f"vdcc vdcc 0 {vdd}",
              f"vck ck_src 0 pulse(0 {vdd} 1n {clock_tb.EDGE} {clock_tb.EDGE} "
              f"{duty * PERIOD - clock_tb.EDGE:.4e} {PERIOD})",
              "rck ck_src ck_in 50"]
    lines += clock_tb.code_sources(schedule(codes), vdd)
    lines += ["xrx ck_in ckr vclk 0 ck_rx", "cw_ckr ckr 0 8f",
              "xdcc ckr dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 cko vdcc 0 dcc_adj", "cw_cko cko 0 3f",
              "xsplit cko clk clkb vclk 0 ck_split"]
    wn, wire = clock_tb.NET_LOADS["clk"]
    for net in ["clk", "clkb"]:
        lines += [f"xload_{net} {net} vclk 0 gate_load wn={wn}", f"cwire_{net} {net} 0 {wire:.3e}"]
    lines += [f".tran 1p {stop:.4e} 0 3p", ".control", "set num_threads=1", "run",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata waves.txt v(ckr) v(clk) v(clkb)", ".endc", ".end"]
    return "\n".join(lines) + "\n", c


def window_figures(waves, vdd, codes):
    """Duty at clk and the ckr-to-clk rising delay in the last whole period of each code's hold."""
    half = vdd / 2
    rises = clock_tb.crossings(waves["time"], waves["clk"], half, True)
    falls = clock_tb.crossings(waves["time"], waves["clk"], half, False)
    ckr = clock_tb.crossings(waves["time"], waves["ckr"], half, True)
    duty, delay = [], []
    # a new code reaches clk a period later and settles over two more
    for i in range(len(codes)):
        end = FIRST_CHANGE + i * HOLD * PERIOD
        last = rises[rises < end][-2:]
        if last.size < 2 or (i > 0 and last[0] < end - HOLD * PERIOD + 3 * PERIOD):
            raise ValueError(f"code {codes[i]}: no settled period in its hold")
        duty.append(clock_tb.duty_cycles(last, falls)[0])
        delay.append(clock_tb.edge_delays(ckr, last[1:])[0][0])
    delay = np.array(delay)
    # delays are taken against the latest ckr edge, so fold them about their median
    delay = (delay - np.median(delay) + PERIOD / 2) % PERIOD - PERIOD / 2 + np.median(delay)
    return 100 * np.array(duty), delay


def summary(duty, codes):
    """Range ends, largest and smallest step, and the code nearest 50%, for a walk over every code."""
    codes = np.asarray(codes)
    if not np.array_equal(codes, np.arange(codes.size)) or codes.size < 2:
        raise ValueError("summary needs a walk over codes 0, 1, 2 ...")
    steps = np.diff(duty)
    return dict(low=float(duty[0]), high=float(duty[-1]), step_max=float(np.abs(steps).max()),
                step_max_code=int(np.abs(steps).argmax() + 1), step_min=float(steps.min()),
                step_mean=float(steps.mean()), code_50=int(np.abs(duty - 50).argmin()))


def walk(corner, folder):
    codes = list(range(128))
    text, c = deck(corner, codes)
    folder = Path(folder)
    (folder / "waves.txt").unlink(missing_ok=True)
    kit.run(text, folder, f"walk_{corner}")
    waves = clock_tb.read_waves(folder / "waves.txt", ["ckr", "clk", "clkb"])
    return window_figures(waves, c["vdd"], codes)


def main():
    failed = False
    for corner in ["tt", "ss", "ff"]:
        wall = time.time()
        duty, delay = walk(corner, ROOT / "build" / "clk" / f"trim_{corner}")
        s = summary(duty, range(128))
        print(f"{corner}: code 0 = {s['low']:.2f}%  code 127 = {s['high']:.2f}%  "
              f"range {s['low'] - 50:+.2f} / {s['high'] - 50:+.2f}%")
        print(f"{corner}: largest step {s['step_max']:.3f}% (into code {s['step_max_code']}), "
              f"smallest {s['step_min']:.3f}%, mean {s['step_mean']:.3f}%, 50% at code {s['code_50']}")
        print(f"{corner}: ckr to clk rising, modulo the period, {1e12 * delay.min():.1f} to {1e12 * delay.max():.1f} ps "
              f"over the codes, spread {1e12 * (delay.max() - delay.min()):.2f} ps")
        print(f"{corner}: cpu {time.time() - wall:.0f} s")
        if corner == "ss" and s["step_max"] > STEP_LIMIT:
            print(f"ss: largest step above {STEP_LIMIT}%")
            failed = True
        if corner == "ff" and min(50 - s["low"], s["high"] - 50) < RANGE_LIMIT:
            print(f"ff: range inside +/-{RANGE_LIMIT}%")
            failed = True
        if s["step_min"] <= 0:
            print(f"{corner}: not monotonic")
            failed = True
    print("trim against plan: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
