#!/usr/bin/env python3
"""The model and lane sign-off benches: block runs, calibration and the link model at one
corner, then (lane) the transistor lane with PRBS7 through pads and channel."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import clock_tb, gen_driver, kit, link_tb, logic_run, measure, prbs, sources  # noqa: E402
from model import calibration, link  # noqa: E402

ROOT = kit.ROOT
UI = 400e-12

PRESET = gen_driver.LANE_PRESET

PRBS_SEED = sources.PRBS_SEED
WORDS = 13
# the far end stands at the all-zero level until about 14 ns; the channel's step
# is some 150 mV short of its settled value 8 UI after an edge and 30 mV short
# after 28 UI, so the window opens after about 28 UI of data
SETTLE = 25.2e-9
WINDOW_UI = 131
FIRST_DATA_VOLTS = 0.05

BENCH_PARTS = ["twinax", "rx_term"]
PERIOD = 2 * UI
# the final mux clock pins, inside the lane's clock_ffe level
CLOCK_PINS = {"clk": "xlane.xcore.clk", "clkb": "xlane.xcore.clkb"}
SUPPLIES = ["vdrv", "vtree", "vclk", "vdiv", "vdcc"]
# ck156 and the two word lines that change most often in the lane's 13 words
WORD_PROBES = ["ck156", "d0", "d8"]

# At ff the lane took 6,601 time points, 923 rejected ones and 47,600 Newton iterations
# (802 CPU s); its step cuts (a step under 0.3 of the one before, as after a rejected
# point) gather in the 100 ps of each UI where the pads cross, whether or not the data
# changes. A node tolerance of 10 uV against the default 1 uV took 15% fewer
# iterations and 16% less CPU, with the eye within 0.9 mV and 0.003 UI, the energy within
# 0.02% and d's arrival within 2 ps; a relative tolerance of 2e-3 saved 4% and moved the
# width by 0.026 UI, so it is not used
LANE_OPTIONS = kit.TRAN_OPTIONS + " vntol=1e-5"
# the lane prints where its step cuts gather: the PROFILE_WINDOW of each UI after a final
# mux clock edge that holds the most of them, and the one that holds the most pad crossings
PROFILE_WINDOW = 100e-12


def code_bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def deck(env, words, stop, codes, taps, edge, arrival):
    vdd = float(env["SIGNOFF_VDD"])
    lines = ["* transmitter lane, PRBS7 through pads and channel",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += kit.level_includes("lane")
    lines += [f".include {ROOT}/spice/{part}.spice" for part in BENCH_PARTS]

    lines += ["", "* supplies, one source for each energy group"]
    for supply in SUPPLIES:
        lines.append(f"v{supply} {supply} 0 {vdd}")
    # a source that carries no current stalls Newton on its own branch current,
    # so the far-end pads' supply carries a load, standing for the receiver's own
    lines += [f"vfar vfar 0 {vdd}", "rfar vfar 0 1k", "vss vss 0 0"]

    lines += [""] + sources.serialiser_sources(vdd, words, edge, arrival) + [""]

    # static code and select lines sit on their block's rail, as the logic sends them
    rails = link_tb.static_lines(taps, codes["zpu"], codes["zpd"])
    dcc = " ".join("vdcc" if b else "vss" for b in code_bits(codes["dcc"], 7))
    words_out = [rails[name] for name in gen_driver.select_lines() + gen_driver.code_lines()]
    lines += ["", "* lane"]
    lines.append(f"xlane ck_in rst {dcc}")
    lines.append("+ " + " ".join(f"d{bit}" for bit in range(16)))
    lines += gen_driver.wrap(words_out, "", 14)[1:]
    lines.append("+ txp txn ck156 ck78 dcc_cmp vdrv vtree vclk vdiv vdcc vss lane")

    lines += ["", "* channel, far-end pads and receiver",
              "xchannel txp txn rxp rxn twinax",
              "xpadp rxp vfar 0 pad_esd",
              "xpadn rxn vfar 0 pad_esd",
              "xrx rxp rxn rx_term"]

    saved = " ".join(f"i(v{s})" for s in SUPPLIES)
    clocks = " ".join(f"v({node})" for node in CLOCK_PINS.values())
    probed = " ".join(f"v({node})" for node in WORD_PROBES)
    # trapezoidal integration took about 19 Newton iterations a point on the
    # whole lane and gear takes 4; the step limit, not the error control, set
    # the step at 5 ps, so it is raised to 20 ps
    lines += ["", LANE_OPTIONS,
              ".control", "set num_threads=1",
              f"save v(rxp) v(rxn) v(txp) v(txn) {saved} {clocks} {probed}",
              f"tran 2p {stop} 0 20p",
              "rusage all",
              "wrdata eye.txt v(rxp)-v(rxn)",
              "wrdata pads.txt v(txp) v(txn)",
              f"wrdata supply.txt {saved}",
              f"wrdata clocks.txt {clocks}",
              f"wrdata words.txt {probed}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistor_lane(text, folder):
    """The lane deck's log and its CPU seconds."""
    return kit.counted_run(text, folder, "lane")


def first_data_ui(time, diff, start):
    """UI from the far end's first move off its starting level to the window start."""
    moved = np.flatnonzero(np.abs(diff - diff[0]) > FIRST_DATA_VOLTS)
    if moved.size == 0:
        raise ValueError("the far end never leaves its starting level")
    return (start - time[moved[0]]) / UI


def link_model(folder, env, codes, taps, edge, arrival):
    """Link model at the signoff run's corner: its PRBS7 eye and statistical eye."""
    lines, vdd = kit.model_lines(None, env=env)
    blocks, cpu, drift = link_tb.measure_link(folder / "link", lines, vdd, taps, codes, edge,
                                              arrival)
    eye = link.prbs_eye(blocks, PRBS_SEED, WINDOW_UI)
    phases, log_ber = link.statistical_eye(blocks)
    corner = env.get("SIGNOFF_CORNER", "")
    link.plot_bathtub(phases, log_ber, folder / "bathtub.png",
                      title=f"model bathtub, {corner}, from transistor block runs\n"
                            "2 ps rms jitter, 5 mV rms noise, 10 mV sensitivity")
    measure.plot_eye(eye, folder / "model_eye.png", title=f"model PRBS7 eye, {corner}")
    timing = link_tb.timing_figures(blocks.offsets)

    print(f"model_eye_height_mv = {eye.height_mv:.1f}")
    print(f"model_eye_width_ui = {eye.width_ui:.3f}")
    print(f"model_prbs_errors = {eye.errors}")
    # an estimate from Gaussian tails, with 2 ps rms random jitter, 5 mV rms noise and
    # 10 mV sensitivity; no run of the lane can show a rate this low
    print(f"ber_decades = {link.ber_decades(log_ber):.1f}")
    print(f"width_1e12_ui = {link.open_width(phases, log_ber):.3f}")
    print(f"even_slot_ui = {timing['even_slot_ui']:.4f}")
    print(f"tap_skew_ps = {timing['tap_skew_ps']:.1f}")
    print(f"changed_input_ps = {timing['changed_input_ps']:.1f}")
    for tap in link.TAPS:
        print(f"step_{tap}_mv = {1e3 * blocks.steps[tap]['rise'][-1]:.1f}")
    print(f"start_drift_mv = {1e3 * drift:.2f}")
    print(f"model_block_cpu_s = {cpu:.0f}")
    return eye


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", action="store_true",
                        help="stop after the link model, as the model bench")
    args = parser.parse_args(argv)
    env = os.environ
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                 "SIGNOFF_PROCESS")
               if not env.get(name)]
    if missing:
        sys.exit(f"lane bench: not run by signoff, missing {' '.join(missing)}")
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    words = prbs.words16(prbs.prbs7(16 * WORDS, PRBS_SEED))
    window = (SETTLE, SETTLE + WINDOW_UI * UI)
    stop = window[1] + 2 * UI
    arrival = sources.arrival(env["SIGNOFF_PROCESS"])

    # the dividers run ahead of dcc_adj, so the edge run needs no code and runs beside
    # the calibration
    with ThreadPoolExecutor(max_workers=1) as pool:
        edge_job = pool.submit(clock_tb.ck156_edge, folder / "edge", env=env)
        codes = calibration.find_codes(folder / "calibration", env=env)
        edge = edge_job.result()
    taps = logic_run.preset_selects(folder / "presets")[PRESET]
    print(f"dcc_code = {codes['dcc']}")
    print(f"zpu_code = {codes['zpu']}")
    print(f"zpd_code = {codes['zpd']}")
    print(f"calibration_cycles = {codes['cycles']}")
    print(f"calibration_timeouts = {codes['timeouts']}")
    print("preset = " + str(PRESET))
    print(f"ck156_edge_ns = {edge * 1e9:.4f}")
    if args.model:
        link_model(folder, env, codes, taps, edge, arrival)
        return

    # the transistor lane needs only the codes, so it runs beside the model's block runs
    with ThreadPoolExecutor(max_workers=1) as pool:
        lane_run = pool.submit(transistor_lane, deck(env, words, stop, codes, taps, edge, arrival),
                               folder)
        model_eye = link_model(folder, env, codes, taps, edge, arrival)
        log, cpu = lane_run.result()
    profile = kit.transient_profile(log)

    time_axis, columns = measure.read_wrdata(folder / "eye.txt", ["diff"], window)
    eye = measure.measure_eye(time_axis, columns["diff"], UI, window, prbs.prbs7(prbs.PERIOD, PRBS_SEED))
    supply_time, currents = measure.read_wrdata(folder / "supply.txt", SUPPLIES, window)
    vdd = float(env["SIGNOFF_VDD"])
    energy = measure.energy_pj_per_bit(supply_time, currents, {s: vdd for s in SUPPLIES},
                                       window, 1 / UI)
    clock_time, clock_waves = measure.read_wrdata(folder / "clocks.txt", list(CLOCK_PINS), window)
    duties, worst = measure.clock_duties(clock_time, clock_waves, vdd / 2, window[0], PERIOD,
                                         int((window[1] - window[0]) / PERIOD))
    calibration.plot_trace(codes, folder / "training.png",
                           title=f"calibration on the model, {env.get('SIGNOFF_CORNER', '')}")
    measure.plot_eye(eye, folder / "eye.png",
                     title=f"far-end eye, {env.get('SIGNOFF_CORNER', '')}, transistor lane")

    print(f"prbs_errors = {eye.errors}")
    print(f"prbs_bits = {eye.bits}")
    print(f"eye_height_mv = {eye.height_mv:.1f}")
    print(f"eye_width_ui = {eye.width_ui:.3f}")
    print(f"model_height_error_pct = {link.error_pct(model_eye.height_mv, eye.height_mv):.1f}")
    print(f"model_width_error_pct = {link.error_pct(model_eye.width_ui, eye.width_ui):.1f}")
    print(f"duty_pct = {100 * duties[worst]:.2f}")
    for name, duty in duties.items():
        print(f"duty_{name}_pct = {100 * duty:.2f}")
    print(f"data_history_ui = {first_data_ui(time_axis, columns['diff'], window[0]):.1f}")
    skew, _, _ = measure.crossing_skew(time_axis, columns["diff"], UI, window)
    print(f"crossing_skew_ps = {skew * 1e12:.1f}")
    pad_time, pad_waves = measure.read_wrdata(folder / "pads.txt", ["txp", "txn"], window)
    common = measure.common_mode_pp(pad_time, pad_waves["txp"], pad_waves["txn"], window)
    print(f"common_mode_pp_mv = {common * 1e3:.1f}")
    print(f"energy_pj_per_bit = {energy.total_pj:.2f}")
    for supply in SUPPLIES:
        print(f"power_{supply}_mw = {energy.supply_mw[supply]:.2f}")
    print(f"lane_cpu_s = {cpu:.0f}")
    print(f"lane_time_points = {profile['accepted']:.0f}")
    print(f"lane_rejected_points = {profile['rejected']:.0f}")
    print(f"lane_newton_iterations = {profile['iterations']:.0f}")
    # where the step cuts of the whole run fall in the UI, after the final mux clock's
    # edges, beside where the pads cross; read_wrdata only checks that the data covers a
    # window, so the waveforms read above are whole runs
    cuts = measure.step_cuts(time_axis)
    clock_edges, _ = measure.crossing_edges(clock_time, clock_waves["clk"], vdd / 2)
    cut_phase, cut_share = measure.busiest_phase(cuts, clock_edges, UI, PROFILE_WINDOW)
    pad_edges, _ = measure.crossing_edges(pad_time, pad_waves["txp"] - pad_waves["txn"], 0.0)
    pad_phase, _ = measure.busiest_phase(pad_edges, clock_edges, UI, PROFILE_WINDOW)
    print(f"lane_step_cuts = {cuts.size}")
    print(f"lane_cut_phase_ps = {cut_phase * 1e12:.0f}")
    print(f"lane_cut_share_pct = {100 * cut_share:.0f}")
    print(f"lane_pad_phase_ps = {pad_phase * 1e12:.0f}")

    # the worst of every d0 and d8 change, against the window edge that the corner takes
    word_time, word_waves = measure.read_wrdata(folder / "words.txt", WORD_PROBES)
    delay = sources.d_arrival(word_time, word_waves["ck156"],
                              {name: word_waves[name] for name in WORD_PROBES[1:]}, vdd, arrival)
    print(f"d_arrival_ns = {delay * 1e9:.4f}")
    if abs(delay - arrival) > sources.ARRIVAL_TOLERANCE:
        sys.exit(f"lane bench: d changes {delay * 1e9:.4f} ns after ck156 rises in the lane, "
                 f"{(delay - arrival) * 1e12:+.1f} ps off the window's {arrival * 1e9:g} ns, "
                 "so the edge run and the lane disagree")


if __name__ == "__main__":
    main()
