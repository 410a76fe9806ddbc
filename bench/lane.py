#!/usr/bin/env python3
"""Transistor lane with PRBS7 through pads and channel, as a signoff command bench."""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import driver_tb, gen_driver, kit, logic_run, measure, prbs  # noqa: E402
from model import calibration  # noqa: E402

ROOT = kit.ROOT
UI = 400e-12
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 16 * UI

# preset 14, Npre 1 and Npost 12, gives the widest eye of the offered presets
# through this channel with an ideal driver
PRESET = 14
PRBS_SEED = 0x7F

RESET_RELEASE = 2.0e-9
# words change about a divider chain's delay after the nominal ck156 rising
# edge, close to the real edge; the 16:8 latches close on the falling edge, so
# a change within a quarter word of the rising edge is safe at every corner
WORD_LAG = 0.8e-9
WORDS = 11
SETTLE = 17.2e-9
WINDOW_UI = 131

LEVELS = ["clocks", "tree16", "ffe", "driver", "lane", "twinax", "rx_term"]
SUPPLIES = ["vdrv", "vtree", "vclk", "vdiv", "vdcc"]


def code_bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def static_lines(taps, zpu, zpd):
    """Rail of every select and code line of the driver for the slices' taps and codes."""
    rails = {}
    for s, tap in enumerate(taps):
        for b, candidate in enumerate(driver_tb.TAPS):
            rails[f"sel{s}_{b}"] = "vdrv" if tap == candidate else "vss"
            rails[f"selb{s}_{b}"] = "vss" if tap == candidate else "vdrv"
    for name, level in driver_tb.code_levels(zpu, zpd, 1.0).items():
        rails[name] = "vdrv" if level else "vss"
    return rails


def deck(env, words, stop, codes, taps):
    vdd = float(env["SIGNOFF_VDD"])
    lines = ["* transmitter lane, PRBS7 through pads and channel",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT}/spice/{level}.spice" for level in LEVELS]

    lines += ["", "* supplies, one source for each energy group"]
    for supply in SUPPLIES:
        lines.append(f"v{supply} {supply} 0 {vdd}")
    # a source that carries no current stalls Newton on its own branch current,
    # so the far-end pads' supply carries a load, standing for the receiver's own
    lines += [f"vfar vfar 0 {vdd}", "rfar vfar 0 1k", "vss vss 0 0"]

    lines += ["", "* bench clock, 50 ohm, 60 ps edges",
              f"vck ck_src 0 pulse(0 {vdd} 0 60p 60p {CLOCK_PERIOD / 2 - 60e-12} {CLOCK_PERIOD})",
              "rck ck_src ck_in 50"]

    lines += ["", "* divider reset",
              f"vrst rst_src 0 pwl(0 {vdd} {RESET_RELEASE} {vdd} {RESET_RELEASE + 60e-12} 0)",
              "rrst rst_src rst 200"]

    # the synchroniser lets the reset go on a ckr falling edge, and every divider
    # rises on the next ckr rising edge
    first_edge = (int(RESET_RELEASE / CLOCK_PERIOD) + 1.5) * CLOCK_PERIOD
    change = first_edge + WORD_LAG
    lines += ["", "* prbs words as the logic's output register sends them, 100 ohm and 60 ps edges"]
    for bit in range(16):
        values = prbs.word_bits(words, bit)
        lines.append(f"vd{bit} dsrc{bit} 0 " + prbs.pwl(values, WORD_PERIOD, change, 60e-12, vdd))
        lines.append(f"rd{bit} dsrc{bit} d{bit} 100")

    # static code and select lines sit on their block's rail, as the logic sends them
    rails = static_lines(taps, codes["zpu"], codes["zpd"])
    dcc = " ".join("vdcc" if b else "vss" for b in code_bits(codes["dcc"], 7))
    words_out = [rails[name] for name in gen_driver.select_lines() + gen_driver.code_lines()]
    lines += ["", "* lane"]
    lines.append(f"xlane ck_in rst {dcc}")
    lines.append("+ " + " ".join(f"d{bit}" for bit in range(16)))
    lines += gen_driver.wrap(words_out, "", 14)[1:]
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
    lines += ["", kit.TRAN_OPTIONS,
              ".control", "set num_threads=1",
              f"save v(rxp) v(rxn) v(txp) v(txn) {saved}",
              f"tran 2p {stop} 0 20p",
              "rusage all",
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

    words = prbs.words16(prbs.prbs7(16 * WORDS, PRBS_SEED))
    window = (SETTLE, SETTLE + WINDOW_UI * UI)
    stop = window[1] + 2 * UI

    codes = calibration.find_codes(folder / "calibration", env=env)
    taps = logic_run.preset_selects(folder / "presets")[PRESET]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = kit.run(deck(env, words, stop, codes, taps), folder, "lane")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    profile = kit.transient_profile(log)

    time_axis, columns = measure.read_wrdata(folder / "eye.txt", ["diff"], window)
    eye = measure.measure_eye(time_axis, columns["diff"], UI, window, prbs.prbs7(prbs.PERIOD, PRBS_SEED))
    supply_time, currents = measure.read_wrdata(folder / "supply.txt", SUPPLIES, window)
    vdd = float(env["SIGNOFF_VDD"])
    energy = measure.energy_pj_per_bit(supply_time, currents, {s: vdd for s in SUPPLIES},
                                       window, 1 / UI)
    calibration.plot_trace(codes, folder / "training.png",
                           title=f"calibration on the model, {env.get('SIGNOFF_CORNER', '')}")
    measure.plot_eye(eye, folder / "eye.png",
                     title=f"far-end eye, {env.get('SIGNOFF_CORNER', '')}, schematic")

    print(f"dcc_code = {codes['dcc']}")
    print(f"zpu_code = {codes['zpu']}")
    print(f"zpd_code = {codes['zpd']}")
    print(f"calibration_cycles = {codes['cycles']}")
    print(f"calibration_timeouts = {codes['timeouts']}")
    print("preset = " + str(PRESET))
    print(f"prbs_errors = {eye.errors}")
    print(f"prbs_bits = {eye.bits}")
    print(f"eye_height_mv = {eye.height_mv:.1f}")
    print(f"eye_width_ui = {eye.width_ui:.3f}")
    print(f"energy_pj_per_bit = {energy.total_pj:.2f}")
    for supply in SUPPLIES:
        print(f"power_{supply}_mw = {energy.supply_mw[supply]:.2f}")
    print(f"lane_cpu_s = {cpu:.0f}")
    print(f"lane_time_points = {profile['accepted']:.0f}")
    print(f"lane_rejected_points = {profile['rejected']:.0f}")
    print(f"lane_newton_iterations = {profile['iterations']:.0f}")


if __name__ == "__main__":
    main()
