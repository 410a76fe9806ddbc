#!/usr/bin/env python3
"""Driver at one corner: pad impedance at fixed codes, and a PRBS transient into 100 ohm.

python3 bench/driver_tb.py [tt|ss|ff] [--impedance-only]
"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import kit, measure, prbs  # noqa: E402

ROOT = kit.ROOT
BUILD = ROOT / "build" / "driver"
UI = 400e-12
SEGMENTS = 40
BITS = 6

# fixed codes from bench/trim_sst.py at tt; the zpu lines are active low
ZPU_CODE = 26
ZPD_CODE = 26
SELECT_CODE = {"main": (0, 0), "pre": (1, 0), "post": (0, 1)}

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


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def tap_map(npre, npost, segments=SEGMENTS):
    if npre < 0 or npost < 0 or npre + npost > segments:
        raise ValueError(f"no tap map for Npre={npre}, Npost={npost}")
    return ["pre"] * npre + ["post"] * npost + ["main"] * (segments - npre - npost)


def set_codes(zpu, zpd):
    global ZPU_CODE, ZPD_CODE
    if not (0 <= zpu < 2 ** BITS and 0 <= zpd < 2 ** BITS):
        raise ValueError(f"codes {zpu}, {zpd} outside 0 to {2 ** BITS - 1}")
    ZPU_CODE, ZPD_CODE = zpu, zpd


def code_lines(vdd):
    """Rail voltages for zpu0..5 (active low) and zpd0..5."""
    zpu = [0.0 if b else vdd for b in code_bits(ZPU_CODE)]
    zpd = [vdd if b else 0.0 for b in code_bits(ZPD_CODE)]
    return zpu, zpd


# pad impedance

def impedance_deck(corner, side):
    """40 segments on one pad, all driving `side` ("pu" or "pd"), into 50 ohm to vdd/2.

    A second operating point adds a probe current into the pad for the incremental impedance.
    """
    header, c = kit.header(corner)
    vdd = c["vdd"]
    gate = 0.0 if side == "pu" else vdd
    zpu, zpd = code_lines(vdd)
    lines = [f"* pad impedance, {side}", header,
             f".include {ROOT}/spice/sst_seg.spice", f".include {ROOT}/spice/pad_esd.spice", "",
             f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vgate gate 0 {gate}", f"vmid mid 0 {vdd / 2}"]
    lines += [f"vzpu{k} zpu{k} 0 {zpu[k]}" for k in range(BITS)]
    lines += [f"vzpd{k} zpd{k} 0 {zpd[k]}" for k in range(BITS)]
    codes = " ".join(f"zpu{k}" for k in range(BITS)) + " " + " ".join(f"zpd{k}" for k in range(BITS))
    lines.append("")
    for i in range(SEGMENTS):
        lines.append(f"xseg{i} gate gate {codes} pad vdd vss sst_seg")
    lines += ["xesd pad vdd vss pad_esd", f"rload pad load {LOAD_OHMS}", "vload load mid 0",
              "iprobe 0 pad dc 0", "",
              ".control", "set num_threads=1", "op",
              "let vpad0 = v(pad)", "let iload0 = i(vload)", "print vpad0 iload0",
              f"alter iprobe dc = {PROBE_AMPS}", "op",
              "let vpad1 = v(pad)", "print vpad1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def pad_impedance(corner):
    """Large-signal and incremental impedance of the pad, pulling up and pulling down."""
    vdd = kit.CORNERS[corner]["vdd"]
    out = {}
    for side in ("pu", "pd"):
        log = kit.run(impedance_deck(corner, side), BUILD / f"zout_{corner}", side)
        found = kit.figures(log)
        for name in ("vpad0", "iload0", "vpad1"):
            if name not in found:
                raise RuntimeError(f"{corner} {side}: no {name} in the impedance log")
        out[side] = pad_figures(side, vdd, found["vpad0"], found["iload0"], found["vpad1"])
    return out


# select truth table

SELECT_STATES = {(0, 0): "main", (1, 0): "pre", (0, 1): "post", (1, 1): None}


def select_table(corner="tt"):
    """Output of seg_sel for every select code and input combination, as logic levels."""
    header, c = kit.header(corner)
    vdd = c["vdd"]
    lines = ["* seg_sel truth table", header, f".include {ROOT}/spice/seg_sel.spice", "",
             f"vdd vdd 0 {vdd}", "vss vss 0 0", "vpre pre 0 0", "vmain main 0 0", "vpost post 0 0"]
    for sel0, sel1 in SELECT_STATES:
        lines.append(f"xsel{sel0}{sel1} pre main post {'vdd' if sel0 else 'vss'} "
                     f"{'vdd' if sel1 else 'vss'} y{sel0}{sel1} vdd vss seg_sel")
    lines += ["", ".control", "set num_threads=1"]
    for combo in range(8):
        for k, name in enumerate(("pre", "main", "post")):
            lines.append(f"alter v{name} dc = {vdd if combo >> k & 1 else 0}")
        lines.append("op")
        for sel0, sel1 in SELECT_STATES:
            lines.append(f"let y{sel0}{sel1}_{combo} = v(y{sel0}{sel1})")
            lines.append(f"print y{sel0}{sel1}_{combo}")
    lines += [".endc", ".end"]
    found = kit.figures(kit.run("\n".join(lines) + "\n", BUILD / f"select_{corner}", "select"))
    table = {}
    for (sel0, sel1) in SELECT_STATES:
        for combo in range(8):
            name = f"y{sel0}{sel1}_{combo}"
            if name not in found:
                raise RuntimeError(f"no {name} in the select log")
            level = found[name] / vdd
            if 0.1 < level < 0.9:
                raise RuntimeError(f"{name} sits at {found[name]:.3f} V, not a logic level")
            table[(sel0, sel1, combo)] = int(level > 0.5)
    return table


# transient

def streams(bits_count, seed=PRBS_SEED):
    """Main data with a run of ones at the end; pre leads main by one bit, post trails it."""
    data = prbs.prbs7(bits_count - HOLD_BITS, seed) + [1] * HOLD_BITS
    pre = data[1:] + [data[-1]]
    post = [data[0]] + data[:-1]
    return data, pre, post


def ideal_levels(data, npre, npost, vdd, segments=SEGMENTS):
    """Differential level of each bit from an ideal 50 ohm SST into 100 ohm."""
    s = 2 * np.asarray(data, dtype=float) - 1
    nxt = np.concatenate((s[1:], s[-1:]))
    prv = np.concatenate((s[:1], s[:-1]))
    nmain = segments - npre - npost
    return vdd / 2 * (nmain * s - npre * nxt - npost * prv) / segments


def transient_deck(corner, npre, npost, stop, driver_file=None):
    header, c = kit.header(corner)
    vdd = c["vdd"]
    total = FFE_BITS + PLAIN_BITS + HOLD_BITS
    data, pre, post = streams(total)
    driver_file = driver_file or ROOT / "spice" / "driver.spice"
    lines = ["* driver transient, PRBS into 100 ohm", header]
    lines += [f".include {ROOT}/spice/{cell}.spice"
              for cell in ("tap_split", "seg_sel", "predrv", "sst_seg", "pad_esd")]
    lines += [f".include {driver_file}", "",
              f"vdrv vdrv 0 {vdd}", "vss vss 0 0", ""]

    lines.append("* tap streams through the final mux output resistance")
    for name, values in (("pre", pre), ("main", data), ("post", post)):
        lines.append(f"v{name} {name}_src 0 " + prbs.pwl(values, UI, START, DATA_EDGE, vdd))
        lines.append(f"r{name} {name}_src {name} {SOURCE_OHMS}")

    # side taps drop to main once the ffe part is over
    switch = START + FFE_BITS * UI
    lines += ["", "* selects: ffe preset, then every segment on main",
              f"vsel_ffe sel_ffe_src 0 pwl(0 {vdd} {switch} {vdd} {switch + 100e-12} 0)",
              "rsel_ffe sel_ffe_src sel_ffe 1k"]
    select = []
    for tap in tap_map(npre, npost):
        low, high = SELECT_CODE[tap]
        select += ["sel_ffe" if low else "vss", "sel_ffe" if high else "vss"]
    zpu, zpd = code_lines(vdd)
    lines += [f"vzpu{k} zpu{k} 0 {zpu[k]}" for k in range(BITS)]
    lines += [f"vzpd{k} zpd{k} 0 {zpd[k]}" for k in range(BITS)]

    lines += ["", "* driver and far-side load", "xdrv pre main post"]
    lines += ["+ " + " ".join(select[i:i + 20]) for i in range(0, len(select), 20)]
    lines += ["+ " + " ".join(f"zpu{k}" for k in range(BITS)) + " "
              + " ".join(f"zpd{k}" for k in range(BITS)) + " txp txn vdrv vss driver",
              "rload txp txn 100"]

    probes = ["v(txp)", "v(txn)", "i(vdrv)", "v(pre)", "v(main)", "v(post)"]
    probes += [f"v(xdrv.{tap}_{p})" for tap in ("pre", "main", "post") for p in "tc"]
    probes += [f"v(xdrv.yp{tap_map(npre, npost).index(t)})" for t in ("pre", "post", "main")
               if t in tap_map(npre, npost)]
    lines += ["", ".options klu method=gear",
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


def bit_fit(t, v, levels, first_bit, count, ui=UI, start=START):
    """Delay, gain and residual of a waveform against ideal per-bit levels.

    The delay is the one in 0 to 1.5 UI (2 ps grid) that best fits the ideal
    levels at bit centres; the gain is their least-squares ratio there.
    """
    levels = np.asarray(levels[first_bit:first_bit + count], dtype=float)
    if levels.size != count or np.ptp(levels) == 0:
        raise ValueError("no usable ideal levels in the window")
    centres = start + (np.arange(first_bit, first_bit + count) + 0.5) * ui
    if centres[0] < t[0] or centres[-1] + 1.5 * ui > t[-1]:
        raise ValueError("bit window outside the waveform")
    best = None
    for delay in np.arange(0, 1.5 * ui, 2e-12):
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
    """Mean delay from input to output crossings at vdd/2, paired in order.

    The k-th output crossing after the first input crossing answers the k-th
    input crossing, so a delay longer than one bit is still paired right.
    """
    inside = (t >= window[0]) & (t <= window[1] + 2 * UI)
    tin, _ = crossings(t[inside], vin[inside], vdd / 2)
    tin = tin[tin <= window[1]]
    tout, _ = crossings(t[inside], vout[inside], vdd / 2)
    if tin.size == 0:
        raise ValueError("no input edge in the window")
    tout = tout[tout > tin[0]]
    if tout.size < tin.size:
        raise ValueError(f"{tin.size} input edges but {tout.size} output edges")
    delays = tout[:tin.size] - tin
    if np.ptp(delays) > UI / 4:
        raise ValueError(f"delays spread over {np.ptp(delays) * 1e12:.0f} ps: edges missing or extra")
    return float(np.mean(delays))


def transient(corner, npre, npost, driver_file=None, folder=None):
    total = FFE_BITS + PLAIN_BITS + HOLD_BITS
    stop = START + total * UI + 0.4e-9
    text = transient_deck(corner, npre, npost, stop, driver_file)[0]
    folder = folder or BUILD / f"tran_{corner}"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    kit.run(text, folder, "tran")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return analyze(folder, corner, npre, npost, cpu)


def analyze(folder, corner, npre, npost, cpu=None):
    """Figures of a finished transient run from its wave file."""
    total = FFE_BITS + PLAIN_BITS + HOLD_BITS
    _, probes, data = transient_deck(corner, npre, npost, 0)
    time, waves = measure.read_wrdata(Path(folder) / "wave.txt", probes)
    _, c = kit.header(corner)
    vdd = c["vdd"]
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
        result[name] = dict(fit, ideal_pp=float(np.ptp(levels[first:first + count])),
                            pp=float(np.ptp(vdiff[inside])),
                            mw=energy.total_mw, pj=energy.total_pj, window=window)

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
    taps = tap_map(npre, npost)
    result["tap_delay"] = {tap: path_delay(time, waves[f"v({tap})"],
                                           waves[f"v(xdrv.yp{taps.index(tap)})"], vdd, ffe_window)
                           for tap in ("pre", "main", "post") if tap in taps}
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--npre", type=int, default=2)
    parser.add_argument("--npost", type=int, default=6)
    parser.add_argument("--zpu", type=int, default=ZPU_CODE, help="pull-up code, tt's by default")
    parser.add_argument("--zpd", type=int, default=ZPD_CODE, help="pull-down code, tt's by default")
    parser.add_argument("--impedance-only", action="store_true")
    args = parser.parse_args()
    corner = args.corner
    set_codes(args.zpu, args.zpd)

    print(f"codes zpu {ZPU_CODE} (lines active low) zpd {ZPD_CODE}")
    z = pad_impedance(corner)
    for side, name in (("pu", "pull-up"), ("pd", "pull-down")):
        print(f"{name}: pad {z[side]['vpad']:.3f} V into 50 ohm to vdd/2, "
              f"{z[side]['z']:.2f} ohm, incremental {z[side]['zsmall']:.2f} ohm")
    print(f"zout_pu_{corner} = {z['pu']['z']:.3f}")
    print(f"zout_pd_{corner} = {z['pd']['z']:.3f}")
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
    print("tap input to select output: " + ", ".join(
        f"{tap} {v * 1e12:.1f} ps" for tap, v in r["tap_delay"].items()))
    print(f"gain_ffe_{corner} = {ffe['gain']:.4f}")
    print(f"gain_plain_{corner} = {plain['gain']:.4f}")
    print(f"swing_plain_{corner} = {plain['pp']:.4f}")
    print(f"edge_rise_ps_{corner} = {plain['rise'] * 1e12:.2f}")
    print(f"edge_fall_ps_{corner} = {plain['fall'] * 1e12:.2f}")
    print(f"pn_skew_ps_{corner} = {plain['skew_worst'] * 1e12:.3f}")
    print(f"power_ffe_mw_{corner} = {ffe['mw']:.3f}")
    print(f"power_plain_mw_{corner} = {plain['mw']:.3f}")
    print(f"transient ngspice cpu {r['cpu']:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
