#!/usr/bin/env python3
"""Driver at one corner: pad impedance, return loss, de-emphasis, PRBS transient into 100 ohm.

python3 bench/driver_tb.py [tt|ss|ff] [--npre N] [--npost N] [--impedance-only] [--deemphasis-only]
python3 bench/driver_tb.py --signoff [--threads N]      (as the signoff command bench)
"""

import argparse
import math
import os
import resource
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import gen_driver, kit, logic_run, measure, prbs, trim_sst  # noqa: E402
from model import calibration  # noqa: E402

ROOT = kit.ROOT
BUILD = ROOT / "build" / "driver"
UI = 400e-12
UNITS = sum(gen_driver.WEIGHTS)
BITS = gen_driver.BITS
TAPS = gen_driver.TAPS
LEAVES = ("tap_split", "slice_sel", "slice_drv", "slice_sst", "pad_esd")

# codes nearest 2 kohm a unit at tt, from bench/trim_sst.py
ZPU_CODE = 29
ZPD_CODE = 29

LOAD_OHMS = 50
PROBE_AMPS = 0.5e-3
SOURCE_OHMS = 600
DATA_EDGE = 30e-12
START = 1.0e-9
FFE_BITS = 40
PLAIN_BITS = 40
HOLD_BITS = 10
SETTLE_BITS = 4
PRBS_SEED = 0x5A
RL_BAND = (10e6, 1.25e9)
PADS = ("txp", "txn")


def tap_weights(taps, weights=gen_driver.WEIGHTS):
    return {tap: sum(w for w, t in zip(weights, taps) if t == tap) for tap in TAPS}


# the preset table: Npre 0 with every Npost to 13, then two settings with a pre-cursor
PRESETS = [(0, npost) for npost in range(14)] + [(1, 12), (2, 10)]


def lane_map():
    """Slice map of the preset that the lane runs."""
    return gen_driver.slice_map(*PRESETS[gen_driver.LANE_PRESET])


def set_codes(zpu, zpd):
    global ZPU_CODE, ZPD_CODE
    if not (0 <= zpu < 2 ** BITS and 0 <= zpd < 2 ** BITS):
        raise ValueError(f"codes {zpu}, {zpd} outside 0 to {2 ** BITS - 1}")
    ZPU_CODE, ZPD_CODE = zpu, zpd


def code_sources(vdd, zpu=None, zpd=None):
    levels = gen_driver.code_levels(ZPU_CODE if zpu is None else zpu,
                                    ZPD_CODE if zpd is None else zpd, vdd)
    return [f"v{name} {name} 0 {level}" for name, level in levels.items()]


def select_sources(taps):
    """One-hot select lines and their complements for a slice map, tied to the rails."""
    lines = []
    for s, tap in enumerate(taps):
        for b, candidate in enumerate(TAPS):
            on = tap == candidate
            lines.append(f"rsel{s}_{b} sel{s}_{b} {'vdrv' if on else 'vss'} 1")
            lines.append(f"rselb{s}_{b} selb{s}_{b} {'vss' if on else 'vdrv'} 1")
    return lines


def driver_instance():
    words = ["pre", "main", "post"] + gen_driver.select_lines() + gen_driver.code_lines()
    return gen_driver.wrap(words + ["txp", "txn", "vdrv", "vss", "driver"], "xdrv", 14)


def models(corner=None, env=None):
    """Model and cell lines with the driver level: the signoff header and netlist, or the kit."""
    lines, vdd = kit.model_lines(LEAVES, corner, env)
    return lines + kit.level_includes("driver"), vdd


# pad impedance

def impedance_deck(corner, env=None):
    """Every slice on main with main held high: txp pulls up and txn pulls down, each into
    50 ohm to vdd/2. A second operating point adds a probe current into both pads."""
    lines, vdd = models(corner, env)
    lines = ["* pad impedance"] + lines
    lines += ["", f"vdrv vdrv 0 {vdd}", "vss vss 0 0", f"vmid mid 0 {vdd / 2}",
              "vpre pre 0 0", f"vmain main 0 {vdd}", "vpost post 0 0"]
    lines += select_sources(["main"] * len(gen_driver.WEIGHTS))
    lines += code_sources(vdd)
    lines += driver_instance()
    lines += [f"rloadp txp loadp {LOAD_OHMS}", "vloadp loadp mid 0",
              f"rloadn txn loadn {LOAD_OHMS}", "vloadn loadn mid 0",
              "iprobep 0 txp dc 0", "iproben 0 txn dc 0", "",
              # plain Newton put txn near 2.7 V at ss on one mismatch sample's codes, as
              # in the de-emphasis deck; gmin stepping from the start finds the true point
              ".options noopiter", "",
              ".control", "set num_threads=1", "op",
              "let vpu0 = v(txp)", "let ipu0 = i(vloadp)", "let vpd0 = v(txn)", "let ipd0 = i(vloadn)",
              "print vpu0 ipu0 vpd0 ipd0",
              f"alter iprobep dc = {PROBE_AMPS}", f"alter iproben dc = {PROBE_AMPS}", "op",
              "let vpu1 = v(txp)", "let vpd1 = v(txn)", "print vpu1 vpd1", ".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def pad_figures(side, vdd, vpad, iload, vpad_probed, probe=PROBE_AMPS, load=LOAD_OHMS):
    """Large-signal and incremental pad impedance from the two operating points.

    iload flows from the pad into the load, positive when pulling up. The probe
    current sees the pad in parallel with the load.
    """
    if side not in ("pu", "pd"):
        raise ValueError(f"side {side!r}")
    if (iload > 0) != (side == "pu") or not 0 < vpad < vdd:
        raise ValueError(f"{side}: pad at {vpad} V with {iload} A is not driving that way")
    z = (vdd - vpad) / iload if side == "pu" else -vpad / iload
    parallel = (vpad_probed - vpad) / probe
    if not 0 < parallel < load:
        raise ValueError(f"{side}: probe step gives {parallel} ohm against a {load} ohm load")
    return dict(vpad=vpad, z=z, zsmall=1 / (1 / parallel - 1 / load))


def pad_impedance(corner, env=None, folder=None):
    """Large-signal and incremental impedance of the pads, pulling up and pulling down."""
    text, vdd = impedance_deck(corner, env)
    found = kit.figures(kit.run(text, folder or BUILD / f"zout_{corner}", "zout"))
    for name in ("vpu0", "ipu0", "vpd0", "ipd0", "vpu1", "vpd1"):
        if name not in found:
            raise RuntimeError(f"{corner}: no {name} in the impedance log")
    return {side: pad_figures(side, vdd, found[f"v{side}0"], found[f"i{side}0"], found[f"v{side}1"])
            for side in ("pu", "pd")}


# return loss

# tap inputs (pre, main, post) of the two steady data states
STEADY_STATES = {"high": (1, 1, 1), "low": (0, 0, 0)}


def return_loss_files(state):
    """ac data and operating point files of one steady state."""
    return f"rl_{state}.txt", f"points/rl_{state}.txt"


def pad_files(state):
    """ac data of each pad's own voltage in one steady state."""
    return {pad: f"rl_{state}_{pad}.txt" for pad in PADS}


def return_loss_deck(corner, taps, env=None, points=40):
    """The slices on a slice map with the data held in each steady state, so that the pads
    sit at their output levels, and a differential ac current into the open pads."""
    map_weights(taps)
    lines, vdd = models(corner, env)
    lines = ["* driver differential return loss"] + lines
    lines += ["", f"vdrv vdrv 0 {vdd}", "vss vss 0 0"] + [f"v{tap} {tap} 0 0" for tap in TAPS]
    lines += select_sources(taps)
    lines += code_sources(vdd)
    lines += driver_instance()
    lines += ["iac txn txp dc 0 ac 1", ""]

    # slices pull each pad both ways here, as in the de-emphasis points, so gmin
    # stepping starts every operating point for the same reason
    lines += [".options noopiter", "", ".control", "set num_threads=1"]
    for state, inputs in STEADY_STATES.items():
        data, point = return_loss_files(state)
        lines += [f"alter v{tap} dc = {vdd if bit else 0}" for tap, bit in zip(TAPS, inputs)]
        lines += ["op", f"print all > {point}", "destroy",
                  f"ac dec {points} {RL_BAND[0]} {RL_BAND[1]}",
                  f"wrdata {data} v(txp)-v(txn)"]
        lines += [f"wrdata {name} v({pad})" for pad, name in pad_files(state).items()]
        lines += ["destroy"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def read_ac(path):
    """Frequency and complex value of a one-vector ac wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"unreadable ac data in {path}: {error}") from None
    if data.shape[1] != 3 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} is not one complex ac vector")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def return_loss_db(z_diff, reference=100.0):
    """Differential return loss against the reference, from the pads' impedance."""
    z = np.asarray(z_diff, dtype=complex)
    if z.size == 0 or not np.all(np.isfinite(z)):
        raise ValueError("no finite impedance")
    gamma = (z - reference) / (z + reference)
    return -20 * np.log10(np.abs(gamma))


def state_return_loss(folder, state, vdd):
    """Smallest return loss in the band of one steady state, the frequency where it falls
    and the pads' levels, from the state's files. The pads must stand on the state's side."""
    data, point = return_loss_files(state)
    nodes = point_nodes(Path(folder) / point, vdd)
    f, z = read_ac(Path(folder) / data)
    if f[0] > RL_BAND[0] * 1.01 or f[-1] < RL_BAND[1] * 0.99:
        raise RuntimeError(f"ac sweep covers {f[0]:.3g} to {f[-1]:.3g} Hz, not the band")
    if (nodes["txp"] > nodes["txn"]) != (STEADY_STATES[state][1] == 1):
        raise RuntimeError(f"data steady {state} leaves txp at {nodes['txp']:.3f} V "
                           f"and txn at {nodes['txn']:.3f} V")
    rl = return_loss_db(z)
    worst = int(np.argmin(rl))
    figures = dict(db=float(rl[worst]), hz=float(f[worst]), txp=nodes["txp"], txn=nodes["txn"])

    # the ac current enters txp and leaves txn, so txn's own voltage is minus its impedance
    for pad, name in pad_files(state).items():
        f_pad, v_pad = read_ac(Path(folder) / name)
        if f_pad.size != f.size or not np.allclose(f_pad, f):
            raise RuntimeError(f"{name} has another frequency axis than {data}")
        z_pad = v_pad if pad == "txp" else -v_pad
        figures[f"cap_{pad}"] = measure.pad_capacitance(f_pad, z_pad, RL_BAND[1])
    return figures


def return_loss(corner, taps, env=None, folder=None):
    """Figures of every steady state on a slice map at the set codes."""
    folder = Path(folder or BUILD / f"rl_{corner}")
    for state in STEADY_STATES:
        for name in list(return_loss_files(state)) + list(pad_files(state).values()):
            (folder / name).unlink(missing_ok=True)
    (folder / "points").mkdir(parents=True, exist_ok=True)
    text, vdd = return_loss_deck(corner, taps, env)
    kit.run(text, folder, "rl")
    return {state: state_return_loss(folder, state, vdd) for state in STEADY_STATES}


def largest_pad_capacitance(states):
    """State, pad and value of the largest pad capacitance over the steady states."""
    if not states:
        raise ValueError("no pad capacitance figures")
    found = [(figures[f"cap_{pad}"], state, pad) for state, figures in states.items() for pad in PADS]
    for value, state, pad in found:
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"pad capacitance of {pad} with data {state} is {value}")
    value, state, pad = max(found)
    return state, pad, value


def worst_return_loss(states):
    """Name and figures of the state with the smaller return loss."""
    if not states:
        raise ValueError("no return loss figures")
    for name, figures in states.items():
        if not math.isfinite(figures["db"]):
            raise ValueError(f"return loss of {name} is {figures['db']}")
    name = min(states, key=lambda name: states[name]["db"])
    return name, states[name]


# de-emphasis

# tap inputs (pre, main, post) of main 1 after a run of 0, and of main 1 in a run of 1
BIT_STATES = {"transition": (1, 1, 0), "steady": (1, 1, 1)}

# no node of a true operating point sits further than this beyond a rail
RAIL_MARGIN = 0.5


def preset_maps(presets=PRESETS):
    """Slice maps of the preset table, formed by slice_map."""
    return [gen_driver.slice_map(npre, npost) for npre, npost in presets]


def map_weights(taps, weights=gen_driver.WEIGHTS):
    """Npre and Npost of a slice map, refusing a map of the wrong length or an unknown tap."""
    taps = list(taps)
    if len(taps) != len(weights) or any(tap not in TAPS for tap in taps):
        raise ValueError(f"not a slice map: {taps}")
    units = tap_weights(taps, weights)
    return units["pre"], units["post"]


def deemphasis_db(transition, steady):
    """20 log10 of the transition swing over the steady swing, negative when the
    transition bit is the smaller."""
    transition, steady = float(transition), float(steady)
    if not (math.isfinite(transition) and math.isfinite(steady)) or transition <= 0 or steady <= 0:
        raise ValueError(f"swings {transition} and {steady} V are not both positive")
    return 20 * math.log10(transition / steady)


def ideal_deemphasis_db(npre, npost, units=UNITS):
    """Figure of ideal SST slices, from their weights alone."""
    return 20 * math.log10((units - 2 * npre) / (units - 2 * npre - 2 * npost))


def point_file(index, state):
    return f"points/map{index}_{state}.txt"


def deemphasis_deck(corner, maps, env=None, zpu=None, zpd=None):
    """Operating points of the driver into 100 ohm across the pads, the transition and the
    steady bit of every slice map, each point's node voltages written to its own file."""
    lines, vdd = models(corner, env)
    lines = ["* driver de-emphasis levels"] + lines
    lines += ["", f"vdrv vdrv 0 {vdd}", "vss vss 0 0"]
    for tap in TAPS:
        lines += [f"v{tap} {tap}_src 0 0", f"r{tap} {tap}_src {tap} {SOURCE_OHMS}"]
    for s in range(len(gen_driver.WEIGHTS)):
        for b in range(len(TAPS)):
            lines += [f"vsel{s}_{b} sel{s}_{b} 0 0", f"vselb{s}_{b} selb{s}_{b} 0 {vdd}"]
    lines += code_sources(vdd, zpu, zpd)
    lines += driver_instance()
    lines += ["rload txp txn 100", ""]

    # plain Newton can settle with an off trim leg's node near -90 V, where the poly
    # model's voltage coefficient turns the leg negative (seen at ss). Gmin stepping
    # from the start of every point found the true solution at every corner, and the
    # rail check of every node stands behind it
    lines += [".options noopiter", "", ".control", "set num_threads=1"]

    for index, taps in enumerate(maps):
        map_weights(taps)
        for s, tap in enumerate(taps):
            for b, candidate in enumerate(TAPS):
                on = tap == candidate
                lines.append(f"alter vsel{s}_{b} dc = {vdd if on else 0}")
                lines.append(f"alter vselb{s}_{b} dc = {0 if on else vdd}")
        for state, inputs in BIT_STATES.items():
            for tap, bit in zip(TAPS, inputs):
                lines.append(f"alter v{tap} dc = {vdd if bit else 0}")
            # each plot goes once written, so a point that makes no plot writes no pads
            # rather than those of the point before
            lines += ["op", f"print all > {point_file(index, state)}", "destroy"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def point_nodes(path, vdd, margin=RAIL_MARGIN):
    """Node voltages of one operating point file, refusing a point off the true solution:
    a node beyond a rail by more than the margin, a garbled line, no pads."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no operating point file {path}")
    nodes = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not equals or not math.isfinite(number):
            raise RuntimeError(f"{path}: unreadable line {line!r}")
        if not name.endswith("#branch"):
            nodes[name.strip()] = number
    for pad in ("txp", "txn"):
        if pad not in nodes:
            raise RuntimeError(f"{path}: no {pad}")
    outside = [name for name, v in nodes.items() if not -margin <= v <= vdd + margin]
    if outside:
        worst = max(outside, key=lambda name: abs(nodes[name] - vdd / 2))
        raise RuntimeError(f"{path}: {len(outside)} nodes beyond the rails, {worst} at "
                           f"{nodes[worst]:.4g} V, no true operating point")
    return nodes


def point_level(path, vdd, margin=RAIL_MARGIN):
    """Differential pad level of one operating point file."""
    nodes = point_nodes(path, vdd, margin)
    return nodes["txp"] - nodes["txn"]


def deemphasis_entries(folder, maps, vdd):
    """Npre, Npost, figure and the transition and steady levels of every slice map, from the
    point files of a de-emphasis run. The complement bits sit at minus these levels, since
    both pads carry the same slices, and are not run."""
    entries = []
    for index, taps in enumerate(maps):
        npre, npost = map_weights(taps)
        level = {state: point_level(Path(folder) / point_file(index, state), vdd)
                 for state in BIT_STATES}
        entries.append(dict(npre=npre, npost=npost, taps=list(taps),
                            db=deemphasis_db(level["transition"], level["steady"]),
                            transition=level["transition"], steady=level["steady"]))
    return entries


def deemphasis(corner, maps, env=None, folder=None, zpu=None, zpd=None):
    """De-emphasis of every slice map at the given codes (the set codes by default).

    The figure is a ratio of settled levels, so operating points give it; the pad edges
    and the taps' timing are the transient's.
    """
    folder = Path(folder or BUILD / f"deemph_{corner}")
    points = folder / "points"
    shutil.rmtree(points, ignore_errors=True)
    points.mkdir(parents=True)
    text, vdd = deemphasis_deck(corner, maps, env, zpu, zpd)
    kit.run(text, folder, "deemph")
    return deemphasis_entries(folder, maps, vdd)


def deemphasis_rows(entries):
    """Row figures from the entries with Npre 0: the largest figure, the size of the Npost 0
    figure, and the largest change between neighbouring Npost."""
    plain = sorted((e for e in entries if e["npre"] == 0), key=lambda e: e["npost"])
    npost = [e["npost"] for e in plain]
    if len(set(npost)) != len(npost):
        raise ValueError(f"Npost {npost} with Npre 0 holds a setting twice")
    if len(plain) < 2 or npost[0] != 0:
        raise ValueError(f"Npre 0 entries at Npost {npost} start at no Npost 0 or hold no step")
    db = [e["db"] for e in plain]
    # a negative figure with the post-cursor off is as wrong as a positive one
    return dict(deemph_max_db=max(db), deemph_min_db=abs(db[0]),
                deemph_step_db=max(abs(b - a) for a, b in zip(db, db[1:])))


def print_return_loss(states, suffix=""):
    for state, figures in states.items():
        print(f"return_loss_{state}_db{suffix} = {figures['db']:.3f}")
        print(f"return_loss_{state}_ghz{suffix} = {figures['hz'] / 1e9:.3f}")
        print(f"return_loss_{state}_txp_v{suffix} = {figures['txp']:.4f}")
        print(f"return_loss_{state}_txn_v{suffix} = {figures['txn']:.4f}")
        for pad in PADS:
            print(f"pad_cap_{state}_{pad}_pf{suffix} = {figures[f'cap_{pad}'] * 1e12:.4f}")
    _, _, largest = largest_pad_capacitance(states)
    print(f"pad_cap_pf{suffix} = {largest * 1e12:.4f}")


def print_deemphasis(entries, suffix=""):
    for e in entries:
        print(f"deemph_db_p{e['npre']}_n{e['npost']}{suffix} = {e['db']:.3f}")
    for name, value in deemphasis_rows(entries).items():
        print(f"{name}{suffix} = {value:.3f}")


# select truth table

def select_table(corner="tt"):
    """Output of slice_sel for each one-hot select and every input combination, as logic levels."""
    header, c = kit.header(corner)
    vdd = c["vdd"]
    lines = ["* slice_sel truth table", header, f".include {ROOT}/spice/slice_sel.spice", "",
             f"vdd vdd 0 {vdd}", "vss vss 0 0"] + [f"v{tap} {tap} 0 0" for tap in TAPS]
    for selected in range(3):
        sel = " ".join("vdd" if b == selected else "vss" for b in range(3))
        selb = " ".join("vss" if b == selected else "vdd" for b in range(3))
        lines.append(f"xsel{selected} pre main post {sel} {selb} y{selected} vdd vss slice_sel n=2")
    lines += ["", ".control", "set num_threads=1"]
    for combo in range(8):
        for k, name in enumerate(TAPS):
            lines.append(f"alter v{name} dc = {vdd if combo >> k & 1 else 0}")
        lines.append("op")
        for selected in range(3):
            lines.append(f"let y{selected}_{combo} = v(y{selected})")
            lines.append(f"print y{selected}_{combo}")
    lines += [".endc", ".end"]
    found = kit.figures(kit.run("\n".join(lines) + "\n", BUILD / f"select_{corner}", "select"))
    table = {}
    for selected in range(3):
        for combo in range(8):
            name = f"y{selected}_{combo}"
            if name not in found:
                raise RuntimeError(f"no {name} in the select log")
            level = found[name] / vdd
            if 0.1 < level < 0.9:
                raise RuntimeError(f"{name} sits at {found[name]:.3f} V, not a logic level")
            table[(selected, combo)] = int(level > 0.5)
    return table


# transient

def streams(bits_count, seed=PRBS_SEED):
    """Main data with a run of ones at the end; pre leads main by one bit, post trails it."""
    data = prbs.prbs7(bits_count - HOLD_BITS, seed) + [1] * HOLD_BITS
    pre = data[1:] + [data[-1]]
    post = [data[0]] + data[:-1]
    return data, pre, post


def ideal_levels(data, npre, npost, vdd, units=UNITS):
    """Differential level of each bit from an ideal 50 ohm SST into 100 ohm."""
    s = 2 * np.asarray(data, dtype=float) - 1
    nxt = np.concatenate((s[1:], s[-1:]))
    prv = np.concatenate((s[:1], s[:-1]))
    nmain = units - npre - npost
    return vdd / 2 * (nmain * s - npre * nxt - npost * prv) / units


def transient_deck(corner, npre, npost, stop, env=None):
    lines, vdd = models(corner, env)
    total = FFE_BITS + PLAIN_BITS + HOLD_BITS
    data, pre, post = streams(total)
    taps = gen_driver.slice_map(npre, npost)
    lines = ["* driver transient, PRBS into 100 ohm"] + lines
    lines += ["", f"vdrv vdrv 0 {vdd}", "vss vss 0 0", ""]

    lines.append("* tap streams through the final mux output resistance")
    for name, values in (("pre", pre), ("main", data), ("post", post)):
        lines.append(f"v{name} {name}_src 0 " + prbs.pwl(values, UI, START, DATA_EDGE, vdd))
        lines.append(f"r{name} {name}_src {name} {SOURCE_OHMS}")

    # side-tap slices return to main once the ffe part is over
    switch = START + FFE_BITS * UI
    lines += ["", "* selects: ffe preset, then every slice on main",
              f"vffe ffe 0 pwl(0 {vdd} {switch} {vdd} {switch + 100e-12} 0)",
              f"vplain plain 0 pwl(0 0 {switch} 0 {switch + 100e-12} {vdd})"]
    for s, tap in enumerate(taps):
        for b, candidate in enumerate(TAPS):
            if tap == "main":
                on = "vss" if candidate != "main" else "vdrv"
            elif candidate == tap:
                on = "ffe"
            elif candidate == "main":
                on = "plain"
            else:
                on = "vss"
            off = {"vss": "vdrv", "vdrv": "vss", "ffe": "plain", "plain": "ffe"}[on]
            lines.append(f"rsel{s}_{b} sel{s}_{b} {on} 1")
            lines.append(f"rselb{s}_{b} selb{s}_{b} {off} 1")
    lines += code_sources(vdd)

    lines += ["", "* driver and far-side load"] + driver_instance() + ["rload txp txn 100"]

    probes = ["v(txp)", "v(txn)", "i(vdrv)", "v(pre)", "v(main)", "v(post)"]
    probes += [f"v(xdrv.{tap}_{p})" for tap in TAPS for p in "tc"]
    probes += [f"v(xdrv.gm{side}{s})" for side in "pn" for s in range(len(taps))]
    # plain Newton under KLU and bypass put txp at -1.0 V with an ampere from vdrv at tt on
    # a trial sizing of the tap splitter. Gmin stepping from the start found the true point,
    # as in the operating point decks, and analyze checks the first point against the rails
    lines += ["", kit.TRAN_OPTIONS, ".options noopiter",
              ".control", "set num_threads=1",
              "save " + " ".join(probes),
              f"tran 2p {stop} 0 20p",
              "wrdata wave.txt " + " ".join(probes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, data


def crossings(t, v, level, direction=0):
    """Interpolated times where v crosses level; direction +1 rising, -1 falling, 0 both."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    above = v > 0
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        idx = idx[above[idx + 1] == (direction > 0)]
    frac = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx]), np.where(above[idx + 1], 1, -1)


# the tap lines reach the pads 600 to 800 ps after their edge at ss, past the
# first search's 1.5 UI
FIT_DELAY_UI = 3.0


def bit_fit(t, v, levels, first_bit, count, ui=UI, start=START):
    """Delay, gain and residual of a waveform against ideal per-bit levels.

    The delay is the one in 0 to FIT_DELAY_UI (2 ps grid) that best fits the ideal
    levels at bit centres; the gain is their least-squares ratio there.
    """
    levels = np.asarray(levels[first_bit:first_bit + count], dtype=float)
    if levels.size != count or np.ptp(levels) == 0:
        raise ValueError("no usable ideal levels in the window")
    centres = start + (np.arange(first_bit, first_bit + count) + 0.5) * ui
    if centres[0] < t[0] or centres[-1] + FIT_DELAY_UI * ui > t[-1]:
        raise ValueError("bit window outside the waveform")
    best = None
    for delay in np.arange(0, FIT_DELAY_UI * ui, 2e-12):
        samples = np.interp(centres + delay, t, v)
        gain = float(np.dot(samples, levels) / np.dot(levels, levels))
        residual = float(np.sqrt(np.mean((samples - gain * levels) ** 2)))
        if best is None or residual < best[2]:
            best = (float(delay), gain, residual)
    return dict(delay=best[0], gain=best[1], residual=best[2])


def edge_times(t, v, data, first_bit, count, delay, amplitude, ui=UI, start=START):
    """20-80% times of differential edges that start and end on two equal bits."""
    low, high = -0.6 * amplitude, 0.6 * amplitude
    rise, fall = [], []
    for k in range(max(first_bit, 2), first_bit + count - 1):
        if not (data[k - 2] == data[k - 1] != data[k] == data[k + 1]):
            continue
        edge = start + k * ui + delay
        window = (t > edge - 0.5 * ui) & (t < edge + 0.5 * ui)
        tw, vw = t[window], v[window]
        up = data[k] == 1
        t20, _ = crossings(tw, vw, low if up else high, 1 if up else -1)
        t80, _ = crossings(tw, vw, high if up else low, 1 if up else -1)
        if len(t20) != 1 or len(t80) != 1:
            raise ValueError(f"bit {k}: edge not clean in its window")
        (rise if up else fall).append(t80[0] - t20[0])
    if not rise or not fall:
        raise ValueError("no settled rising or falling edge in the window")
    return float(np.mean(rise)), float(np.mean(fall))


def pn_skew(t, vp, vn, window):
    """Mean and largest P-minus-N time at each pad's own mid level, over paired edges."""
    inside = (t >= window[0]) & (t <= window[1])
    tw = t[inside]
    mid_p = (vp[inside].max() + vp[inside].min()) / 2
    mid_n = (vn[inside].max() + vn[inside].min()) / 2
    tp, dp = crossings(tw, vp[inside], mid_p)
    tn, dn = crossings(tw, vn[inside], mid_n)
    skews = []
    for time, direction in zip(tp, dp):
        near = np.nonzero((dn == -direction) & (np.abs(tn - time) < UI / 2))[0]
        if near.size != 1:
            raise ValueError(f"no single opposite txn edge near {time:.4g} s")
        skews.append(time - tn[near[0]])
    if not skews:
        raise ValueError("no pad edges in the window")
    skews = np.array(skews)
    return float(skews.mean()), float(skews[np.argmax(np.abs(skews))])


def split_skew(t, vt, vc, vdd, window):
    """Largest true-minus-complement crossing time at vdd/2 of one tap splitter."""
    inside = (t >= window[0]) & (t <= window[1])
    tt_, dt_ = crossings(t[inside], vt[inside], vdd / 2)
    tc_, dc_ = crossings(t[inside], vc[inside], vdd / 2)
    worst = 0.0
    for time, direction in zip(tt_, dt_):
        near = np.nonzero((dc_ == -direction) & (np.abs(tc_ - time) < UI / 2))[0]
        if near.size != 1:
            raise ValueError("unpaired splitter edge")
        skew = time - tc_[near[0]]
        worst = skew if abs(skew) > abs(worst) else worst
    return worst


def path_delay(t, vin, vout, vdd, window):
    """Mean delay from input to output crossings at vdd/2.

    The output crossings are paired in order with the input crossings of the window,
    starting from whichever of the first few output crossings after the first input
    crossing gives the most even delays, so that a path longer than a bit, whose
    output still answers an earlier input edge, is paired right.
    """
    inside = (t >= window[0]) & (t <= window[1] + 4 * UI)
    tin, _ = crossings(t[inside], vin[inside], vdd / 2)
    tin = tin[tin <= window[1]]
    tout, _ = crossings(t[inside], vout[inside], vdd / 2)
    if tin.size == 0:
        raise ValueError("no input edge in the window")
    tout = tout[tout > tin[0]]
    best = None
    for start in range(3):
        if tout.size < start + tin.size:
            break
        delays = tout[start:start + tin.size] - tin
        if best is None or np.ptp(delays) < np.ptp(best):
            best = delays
    if best is None:
        raise ValueError(f"{tin.size} input edges but {tout.size} output edges")
    if np.ptp(best) > UI / 4:
        raise ValueError(f"delays spread over {np.ptp(best) * 1e12:.0f} ps: edges missing or extra")
    return float(np.mean(best))


def transient(corner, npre, npost, folder=None, env=None):
    total = FFE_BITS + PLAIN_BITS + HOLD_BITS
    stop = START + total * UI + 0.4e-9
    text = transient_deck(corner, npre, npost, stop, env)[0]
    folder = folder or BUILD / f"tran_{corner}"
    cpu = kit.counted_run(text, folder, "tran")[1]
    return analyze(folder, corner, npre, npost, cpu, env)


def check_start(waves, vdd, margin=RAIL_MARGIN):
    """Refuse a transient whose first point has a saved node beyond the rails, as a false
    operating point leaves it."""
    start = {name: float(values[0]) for name, values in waves.items() if name.startswith("v(")}
    if not start:
        raise RuntimeError("the transient saved no node voltage")
    outside = {name: v for name, v in start.items() if not -margin <= v <= vdd + margin}
    if outside:
        name, value = max(outside.items(), key=lambda item: abs(item[1] - vdd / 2))
        raise RuntimeError(f"the transient starts with {len(outside)} nodes beyond the rails, "
                           f"{name} at {value:.4g} V, no true operating point")


def analyze(folder, corner, npre, npost, cpu=None, env=None):
    """Figures of a finished transient run from its wave file."""
    total = FFE_BITS + PLAIN_BITS + HOLD_BITS
    _, probes, data = transient_deck(corner, npre, npost, 0, env)
    time, waves = measure.read_wrdata(Path(folder) / "wave.txt", probes)
    vdd = models(corner, env)[1]
    check_start(waves, vdd)
    vdiff = waves["v(txp)"] - waves["v(txn)"]
    bit_rate = 1 / UI
    result = dict(cpu=cpu)

    parts = {"ffe": (0, FFE_BITS, npre, npost), "plain": (FFE_BITS, PLAIN_BITS, 0, 0)}
    for name, (first, count, p, q) in parts.items():
        levels = ideal_levels(data, p, q, vdd)
        fit = bit_fit(time, vdiff, levels, first + SETTLE_BITS, count - SETTLE_BITS - 1)
        window = (START + (first + SETTLE_BITS) * UI + fit["delay"],
                  START + (first + count - 1) * UI + fit["delay"])
        energy = measure.energy_pj_per_bit(time, {"vdrv": waves["i(vdrv)"]}, {"vdrv": vdd},
                                           window, bit_rate)
        inside = (time >= window[0]) & (time <= window[1])
        skew, _, _ = measure.crossing_skew(time, vdiff, UI, window)
        result[name] = dict(fit, ideal_pp=float(np.ptp(levels[first:first + count])),
                            pp=float(np.ptp(vdiff[inside])),
                            mw=energy.total_mw, pj=energy.total_pj, window=window,
                            crossing_skew=skew,
                            common_pp=measure.common_mode_pp(time, waves["v(txp)"],
                                                             waves["v(txn)"], window))

    plain = result["plain"]
    amplitude = plain["gain"] * vdd / 2
    plain["rise"], plain["fall"] = edge_times(time, vdiff, data, FFE_BITS + SETTLE_BITS,
                                              PLAIN_BITS - SETTLE_BITS - 1, plain["delay"],
                                              amplitude)
    plain["skew_mean"], plain["skew_worst"] = pn_skew(time, waves["v(txp)"], waves["v(txn)"],
                                                      plain["window"])

    hold = (START + (total - HOLD_BITS + 4) * UI, START + total * UI)
    result["hold_mw"] = measure.energy_pj_per_bit(time, {"vdrv": waves["i(vdrv)"]},
                                                  {"vdrv": vdd}, hold, bit_rate).total_mw

    ffe_window = (START + SETTLE_BITS * UI, START + (FFE_BITS - 1) * UI)
    result["split_skew"] = {tap: split_skew(time, waves[f"v(xdrv.{tap}_t)"],
                                            waves[f"v(xdrv.{tap}_c)"], vdd, ffe_window)
                            for tap in ("pre", "main", "post")}
    taps = gen_driver.slice_map(npre, npost)
    result["arrival"] = {f"{side}{s}": (tap, path_delay(time, waves[f"v({tap})"],
                                                        waves[f"v(xdrv.gm{side}{s})"], vdd, ffe_window))
                         for side in "pn" for s, tap in enumerate(taps)}
    delays = [d for _, d in result["arrival"].values()]
    result["arrival_spread"] = max(delays) - min(delays)
    return result


def nearest_codes(corner=None, env=None, folder=None):
    """Codes nearest 2 kohm a unit at a corner, or at the signoff run's corner and sample,
    from a trim sweep of one unit slice; they stand in for the calibration's codes."""
    by_branch = trim_sst.sweep(corner, env=env, folder=folder)
    return (trim_sst.trim_figures(by_branch["pu"])["code"],
            trim_sst.trim_figures(by_branch["pd"])["code"])


def signoff_bench(threads=3):
    env = os.environ
    missing = [n for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not env.get(n)]
    if missing:
        sys.exit(f"driver bench: not run by signoff, missing {' '.join(missing)}")
    folder = Path(env["SIGNOFF_DIR"])
    codes = calibration.find_codes(folder / "calibration", env=env, loops=("zpu", "zpd"))
    set_codes(codes["zpu"], codes["zpd"])

    # the lane takes its slice map from the logic's preset table
    maps = logic_run.preset_selects(folder / "presets")
    taps = maps[gen_driver.LANE_PRESET]
    if taps != lane_map():
        raise RuntimeError(f"the logic's preset {gen_driver.LANE_PRESET} selects {taps}, "
                           f"the slice map gives {lane_map()}")
    npre, npost = PRESETS[gen_driver.LANE_PRESET]

    # return loss, de-emphasis and the transient share only the codes, so they run side
    # by side, and a fault run of this bench takes the longest of them rather than their sum
    def counted_deemphasis():
        before = kit.thread_cpu()
        return deemphasis(None, maps, env, folder / "deemph"), kit.thread_cpu() - before

    with ThreadPoolExecutor(max_workers=threads) as pool:
        states_job = pool.submit(return_loss, None, taps, env, folder / "rl")
        deemphasis_job = pool.submit(counted_deemphasis)
        edges_job = pool.submit(transient, None, npre, npost, folder / "tran", env)
        states = states_job.result()
        entries, deemphasis_cpu = deemphasis_job.result()
        edges = edges_job.result()
    _, worst = worst_return_loss(states)

    print(f"zpu_code = {codes['zpu']}")
    print(f"zpd_code = {codes['zpd']}")
    print(f"calibration_timeouts = {codes['timeouts']}")
    print(f"return_loss_db = {worst['db']:.3f}")
    print(f"return_loss_ghz = {worst['hz'] / 1e9:.3f}")
    print_return_loss(states)
    print_deemphasis(entries)
    print(f"deemph_cpu_s = {deemphasis_cpu:.0f}")
    print_transient(edges)
    return 0


def print_transient(r, suffix=""):
    """Pad edges and P/N skew with every slice on main, the differential crossing's skew
    and the pads' common mode at the lane's preset."""
    ffe, plain = r["ffe"], r["plain"]
    print(f"edge_rise_ps{suffix} = {plain['rise'] * 1e12:.2f}")
    print(f"edge_fall_ps{suffix} = {plain['fall'] * 1e12:.2f}")
    print(f"pn_skew_ps{suffix} = {plain['skew_worst'] * 1e12:.3f}")
    print(f"pn_skew_mean_ps{suffix} = {plain['skew_mean'] * 1e12:.3f}")
    print(f"crossing_skew_ps{suffix} = {ffe['crossing_skew'] * 1e12:.2f}")
    print(f"crossing_skew_plain_ps{suffix} = {plain['crossing_skew'] * 1e12:.2f}")
    print(f"common_mode_pp_mv{suffix} = {ffe['common_pp'] * 1e3:.1f}")
    print(f"common_mode_plain_pp_mv{suffix} = {plain['common_pp'] * 1e3:.1f}")
    print(f"gain_ffe{suffix} = {ffe['gain']:.4f}")
    print(f"power_ffe_mw{suffix} = {ffe['mw']:.3f}")
    if r["cpu"] is not None:
        print(f"transient_cpu_s{suffix} = {r['cpu']:.0f}")


def report_deemphasis(corner):
    folder = BUILD / f"deemph_{corner}"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    entries = deemphasis(corner, preset_maps(), folder=folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    for e in entries:
        print(f"Npre {e['npre']} Npost {e['npost']:2d}: transition {e['transition']:.4f} V, "
              f"steady {e['steady']:.4f} V, {e['db']:.3f} dB "
              f"(ideal {ideal_deemphasis_db(e['npre'], e['npost']):.3f})")
    print(f"de-emphasis: {len(entries)} slice maps in {folder}, ngspice cpu {cpu:.1f} s")
    print_deemphasis(entries, f"_{corner}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--npre", type=int, default=1, help="the lane's preset by default")
    parser.add_argument("--npost", type=int, default=12)
    parser.add_argument("--zpu", type=int, default=None, help="pull-up code, the corner's nearest by default")
    parser.add_argument("--zpd", type=int, default=None, help="pull-down code, the corner's nearest by default")
    parser.add_argument("--impedance-only", action="store_true")
    parser.add_argument("--deemphasis-only", action="store_true")
    parser.add_argument("--signoff", action="store_true", help="run as the signoff command bench")
    parser.add_argument("--threads", type=int, default=3, choices=(1, 2, 3),
                        help="ngspice runs at once in the signoff bench")
    args = parser.parse_args()
    if args.signoff:
        return signoff_bench(args.threads)
    corner = args.corner
    nearest = nearest_codes(corner) if args.zpu is None or args.zpd is None else (None, None)
    set_codes(nearest[0] if args.zpu is None else args.zpu, nearest[1] if args.zpd is None else args.zpd)

    print(f"codes zpu {ZPU_CODE} zpd {ZPD_CODE}")
    if args.deemphasis_only:
        report_deemphasis(corner)
        return 0
    z = pad_impedance(corner)
    for side, name in (("pu", "pull-up"), ("pd", "pull-down")):
        print(f"{name}: pad {z[side]['vpad']:.3f} V into 50 ohm to vdd/2, "
              f"{z[side]['z']:.2f} ohm, incremental {z[side]['zsmall']:.2f} ohm")
    print(f"zout_pu_{corner} = {z['pu']['z']:.3f}")
    print(f"zout_pd_{corner} = {z['pd']['z']:.3f}")
    states = return_loss(corner, lane_map())
    for state, figures in states.items():
        print(f"return loss, data steady {state} on preset {gen_driver.LANE_PRESET}: "
              f"{figures['db']:.2f} dB at {figures['hz'] / 1e9:.3f} GHz, worst from 10 MHz to "
              f"1.25 GHz, pads at {figures['txp']:.3f} and {figures['txn']:.3f} V")
    print(f"return_loss_db_{corner} = {worst_return_loss(states)[1]['db']:.3f}")
    print_return_loss(states, f"_{corner}")
    report_deemphasis(corner)
    if args.impedance_only:
        return 0

    r = transient(corner, args.npre, args.npost)
    ffe, plain = r["ffe"], r["plain"]
    print(f"ffe Npre={args.npre} Npost={args.npost}: gain {ffe['gain']:.3f} of ideal, "
          f"residual {ffe['residual'] * 1e3:.1f} mV, diff swing {ffe['pp']:.3f} V p-p "
          f"(ideal {ffe['ideal_pp']:.3f}), {ffe['mw']:.2f} mW, {ffe['pj']:.2f} pJ/bit")
    print(f"no ffe: gain {plain['gain']:.3f} of ideal, diff swing {plain['pp']:.3f} V p-p "
          f"(ideal {plain['ideal_pp']:.3f}), edges 20-80% rise {plain['rise'] * 1e12:.1f} ps "
          f"fall {plain['fall'] * 1e12:.1f} ps, P-N skew mean {plain['skew_mean'] * 1e12:.2f} ps "
          f"worst {plain['skew_worst'] * 1e12:.2f} ps, {plain['mw']:.2f} mW, {plain['pj']:.2f} pJ/bit")
    print(f"data held: {r['hold_mw']:.2f} mW (static output current alone)")
    print("splitter true-complement skew: " + ", ".join(
        f"{tap} {v * 1e12:.2f} ps" for tap, v in r["split_skew"].items()))
    print("tap input to main switch gate: " + ", ".join(
        f"{name} ({tap}) {d * 1e12:.1f} ps" for name, (tap, d) in r["arrival"].items()))
    print_transient(r, f"_{corner}")
    print(f"gain_plain_{corner} = {plain['gain']:.4f}")
    print(f"swing_plain_{corner} = {plain['pp']:.4f}")
    print(f"arrival_spread_ps_{corner} = {r['arrival_spread'] * 1e12:.2f}")
    print(f"power_plain_mw_{corner} = {plain['mw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
