#!/usr/bin/env python3
"""Transistor lane with PRBS7 through pads and channel, as a signoff command bench."""

import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import kit, measure, prbs  # noqa: E402

ROOT = kit.ROOT
UI = 400e-12
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 16 * UI

# hand-set at tt until the calibration logic finds them; zpu lines are active low
DCC_CODE = 68
ZPU_CODE = 26
ZPD_CODE = 26
NPRE = 2
NPOST = 6
PRBS_SEED = 0x7F

RESET_RELEASE = 4.0e-9
WORDS = 16
SETTLE = 28e-9
WINDOW_UI = 131

LEVELS = ["clocks", "tree16", "ffe", "driver", "lane", "twinax", "rx_term"]
SUPPLIES = ["vdrv", "vtree", "vclk", "vdiv", "vdcc"]
SELECT_CODE = {"main": (0, 0), "pre": (1, 0), "post": (0, 1)}


def tap_map(npre, npost, segments=40):
    taps = ["pre"] * npre + ["post"] * npost
    return taps + ["main"] * (segments - len(taps))


def code_bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def kit_cell(name):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    if not match:
        raise RuntimeError(f"{name} not found in {library}")
    return match.group(0) + "\n"


def rail(bit):
    return "vhi" if bit else "vss"


def deck(env, words, stop):
    vdd = float(env["SIGNOFF_VDD"])
    lines = ["* transmitter lane, PRBS7 through pads and channel",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             ".include dfxtp.spice"]
    lines += [f".include {ROOT}/spice/{level}.spice" for level in LEVELS]

    lines += ["", "* supplies, one source for each energy group"]
    for supply in SUPPLIES:
        lines.append(f"v{supply} {supply} 0 {vdd}")
    lines += [f"vbench vbench 0 {vdd}", f"vfar vfar 0 {vdd}", "vss vss 0 0",
              f"vhi vhi 0 {vdd}"]

    lines += ["", "* bench clock, 50 ohm, 60 ps edges",
              f"vck ck_src 0 pulse(0 {vdd} 0 60p 60p {CLOCK_PERIOD / 2 - 60e-12} {CLOCK_PERIOD})",
              "rck ck_src ck_in 50"]

    lines += ["", "* divider reset",
              f"vrst rst_src 0 pwl(0 {vdd} {RESET_RELEASE} {vdd} {RESET_RELEASE + 60e-12} 0)",
              "rrst rst_src rst 200"]

    # the dividers start on the first ckr rising edge after the synchroniser lets the
    # reset go on a falling edge; words change half a word away from ck156's rising edges
    first_edge = (int(RESET_RELEASE / CLOCK_PERIOD) + 1.5) * CLOCK_PERIOD
    change = first_edge - WORD_PERIOD / 2
    lines += ["", "* prbs words into the output register flops"]
    for bit in range(16):
        values = prbs.word_bits(words, bit)
        lines.append(f"vd{bit} dsrc{bit} 0 " + prbs.pwl(values, WORD_PERIOD, change, 60e-12, vdd))
        lines.append(f"rd{bit} dsrc{bit} dreg{bit} 100")
        lines.append(f"xreg{bit} ck156 dreg{bit} vss vss vbench vbench d{bit} sky130_fd_sc_hd__dfxtp_1")

    taps = tap_map(NPRE, NPOST)
    select = []
    for tap in taps:
        low, high = SELECT_CODE[tap]
        select += [rail(low), rail(high)]
    dcc = " ".join(rail(b) for b in code_bits(DCC_CODE, 7))
    zpu = " ".join(rail(1 - b) for b in code_bits(ZPU_CODE, 6))
    zpd = " ".join(rail(b) for b in code_bits(ZPD_CODE, 6))
    lines += ["", "* lane"]
    lines.append(f"xlane ck_in rst {dcc}")
    lines.append("+ " + " ".join(f"d{bit}" for bit in range(16)))
    for start in range(0, 80, 20):
        lines.append("+ " + " ".join(select[start:start + 20]))
    lines.append(f"+ {zpu} {zpd}")
    lines.append("+ txp txn ck156 ck78 vdrv vtree vclk vdiv vdcc vss lane")

    lines += ["", "* channel, far-end pads and receiver",
              "xchannel txp txn rxp rxn twinax",
              "xpadp rxp vfar 0 pad_esd",
              "xpadn rxn vfar 0 pad_esd",
              "xrx rxp rxn rx_term"]

    saved = " ".join(f"i(v{s})" for s in SUPPLIES)
    # trapezoidal integration took about 19 Newton iterations a point on the
    # whole lane and gear takes 4; the step limit, not the error control, set
    # the step at 5 ps, so it is raised to 20 ps
    lines += ["", ".options klu method=gear",
              ".control", "set num_threads=1",
              f"save v(rxp) v(rxn) v(txp) v(txn) {saved}",
              f"tran 2p {stop} 0 20p",
              "wrdata eye.txt v(rxp)-v(rxn)",
              f"wrdata supply.txt {saved}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    env = os.environ
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not env.get(name)]
    if missing:
        sys.exit(f"lane bench: not run by signoff, missing {' '.join(missing)}")
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dfxtp.spice").write_text(kit_cell("sky130_fd_sc_hd__dfxtp_1"))

    words = prbs.words16(prbs.prbs7(16 * WORDS, PRBS_SEED))
    window = (SETTLE, SETTLE + WINDOW_UI * UI)
    stop = window[1] + 2 * UI

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    kit.run(deck(env, words, stop), folder, "lane", timeout=3000)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    time_axis, columns = measure.read_wrdata(folder / "eye.txt", ["diff"], window)
    eye = measure.measure_eye(time_axis, columns["diff"], UI, window, prbs.prbs7(prbs.PERIOD, PRBS_SEED))
    supply_time, currents = measure.read_wrdata(folder / "supply.txt", SUPPLIES, window)
    vdd = float(env["SIGNOFF_VDD"])
    energy = measure.energy_pj_per_bit(supply_time, currents, {s: vdd for s in SUPPLIES},
                                       window, 1 / UI)
    measure.plot_eye(eye, folder / "eye.png",
                     title=f"far-end eye, {env.get('SIGNOFF_CORNER', '')}, schematic")

    print(f"prbs_errors = {eye.errors}")
    print(f"prbs_bits = {eye.bits}")
    print(f"eye_height_mv = {eye.height_mv:.1f}")
    print(f"eye_width_ui = {eye.width_ui:.3f}")
    print(f"energy_pj_per_bit = {energy.total_pj:.2f}")
    for supply in SUPPLIES:
        print(f"power_{supply}_mw = {energy.supply_mw[supply]:.2f}")
    print(f"lane_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
