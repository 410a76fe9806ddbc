#!/usr/bin/env python3
"""Trim range and step of the slice_sst branches at tt, ss and ff.

python3 bench/trim_sst.py [corner ...]
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import gen_driver, kit  # noqa: E402

ROOT = kit.ROOT
BUILD = ROOT / "build" / "driver" / "trim"
TARGET = 2000.0
CODES = 2 ** gen_driver.BITS
MARGIN = 0.2
STEP_LIMIT = 1.25
# res_high_po against tt; a branch that spreads more than this is held to its own spread
PLAN_SPREAD = {"ss": 0.19, "ff": -0.17}
BRANCHES = ("pd", "pu")


def deck(corner, drop_fraction=0.5, env=None):
    """One unit slice pulling down and another pulling up, each with drop_fraction*vdd
    across it, at every code. Pull-up code lines are active low, pull-down lines active high.
    Under signoff, env gives its header, netlist and supply in place of the corner.
    """
    if env is not None:
        vdd = float(env["SIGNOFF_VDD"])
        models = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    else:
        header, c = kit.header(corner)
        vdd = c["vdd"]
        models = [header, f".include {ROOT}/spice/slice_drv.spice", f".include {ROOT}/spice/slice_sst.spice"]
    drop = drop_fraction * vdd
    lines = ["* slice_sst branch resistance against trim code"] + models + ["",
             f"vdd vdd 0 {vdd}", "vss vss 0 0", ""]
    codes = " ".join(gen_driver.code_lines())
    for side, y, pad in (("down", "vss", drop), ("up", "vdd", vdd - drop)):
        lines.append(f"* pulling {side}")
        lines.append(f"xdrv_{side} {y} gm_{side} vdd vss slice_drv")
        lines.append(f"xsst_{side} gm_{side} {codes} pad_{side} vdd vss slice_sst")
        lines.append(f"vpad_{side} pad_{side} 0 {pad}")
        lines.append("")
    lines.append("* code lines, pull-up active low")
    for name, level in gen_driver.code_levels(0, 0, vdd).items():
        lines.append(f"v{name} {name} 0 {level}")

    lines += ["", ".control", "set num_threads=1"]
    for code in range(CODES):
        for name, level in gen_driver.code_levels(code, code, vdd).items():
            lines.append(f"alter v{name} dc = {level}")
        lines.append("op")
        lines.append(f"let rpd_{code} = {drop}/abs(i(vpad_down))")
        lines.append(f"let rpu_{code} = {drop}/abs(i(vpad_up))")
        lines.append(f"print rpd_{code} rpu_{code}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, drop_fraction=0.5, folder=None, env=None):
    """Branch resistance at every code: {"pd": [...], "pu": [...]}, raising on a missing point."""
    folder = folder or BUILD / f"{corner}_{round(drop_fraction * 100)}"
    log = kit.run(deck(corner, drop_fraction, env), folder, "trim")
    found = kit.figures(log)
    result = {}
    for branch in BRANCHES:
        names = [f"r{branch}_{code}" for code in range(CODES)]
        missing = [n for n in names if n not in found]
        if missing:
            raise RuntimeError(f"{corner}: no figure for {missing[0]} in {folder}/trim.log")
        result[branch] = [found[n] for n in names]
    return result


def trim_figures(resistance, target=TARGET):
    """Range ends as shares of target, largest and least step in % of the branch (the least
    negative where a code step reverses), code nearest target."""
    r = [float(x) for x in resistance]
    if len(r) != CODES:
        raise ValueError(f"{len(r)} points, expected {CODES}")
    if not all(x > 0 and x == x and x != float("inf") for x in r):
        raise ValueError("resistance must be positive and finite")
    steps = [r[i] - r[i + 1] for i in range(CODES - 1)]
    monotonic = all(s > 0 for s in steps)
    shares = [s / max(r[i], r[i + 1]) * 100 for i, s in enumerate(steps)]
    largest = max(abs(s) for s in shares)
    nearest = min(range(CODES), key=lambda i: abs(r[i] - target))
    return dict(high=r[0] / target, low=r[-1] / target, step=largest, least=min(shares),
                least_code=shares.index(min(shares)) + 1,
                monotonic=monotonic, code=nearest, nearest=r[nearest])


def spreads(by_corner, branch, code):
    """Branch spread at ss and ff against tt at one code, no smaller than the poly's own."""
    tt = by_corner["tt"][branch][code]
    out = {}
    for corner, plan in PLAN_SPREAD.items():
        if corner in by_corner:
            measured = by_corner[corner][branch][code] / tt - 1
            out[corner] = max(measured, plan) if plan > 0 else min(measured, plan)
        else:
            out[corner] = plan
    return out


def required(corner, spread):
    """Range ends a corner must reach: (largest allowed low end, smallest allowed high end).

    At tt the range must take up the ss and ff spreads with the margin beyond them.
    At ss and ff it must still reach past 2 kohm by that margin.
    """
    up, down = spread["ss"], -spread["ff"]
    low_tt = 1 / (1 + (1 + MARGIN) * up)
    high_tt = 1 / (1 - (1 + MARGIN) * down)
    if corner == "tt":
        return low_tt, high_tt
    if corner == "ss":
        return (1 + up) * low_tt, 1.0
    return 1.0, (1 - down) * high_tt


def judge(by_corner):
    """Figures and pass flags for every corner and branch present."""
    rows = []
    for branch in BRANCHES:
        code_tt = trim_figures(by_corner["tt"][branch])["code"] if "tt" in by_corner else CODES // 2
        spread = spreads(by_corner, branch, code_tt)
        for corner, data in by_corner.items():
            f = trim_figures(data[branch])
            low_need, high_need = required(corner, spread)
            f.update(corner=corner, branch=branch, low_need=low_need, high_need=high_need,
                     spread_ss=spread["ss"], spread_ff=spread["ff"])
            f["covers"] = f["low"] <= low_need and f["high"] >= high_need
            f["fine"] = f["step"] <= STEP_LIMIT and f["monotonic"]
            rows.append(f)
    return rows


def main(corners):
    by_corner = {corner: sweep(corner) for corner in corners}
    rows = judge(by_corner)
    print(f"branch at vdd/2 across it, target {TARGET:.0f} ohm, margin {MARGIN:.0%}, "
          f"step limit {STEP_LIMIT}%")
    for f in rows:
        print(f"{f['corner']} {f['branch']}: range {f['low']:.3f} to {f['high']:.3f} of 2 kohm "
              f"(needs {f['low_need']:.3f} to {f['high_need']:.3f}), largest step {f['step']:.2f}%, "
              f"least {f['least']:.2f}% (into code {f['least_code']}), code {f['code']} = {f['nearest']:.0f} ohm, "
              f"spread ss {f['spread_ss']:+.1%} ff {f['spread_ff']:+.1%}"
              f"{'' if f['covers'] else ', RANGE SHORT'}{'' if f['fine'] else ', STEP TOO LARGE'}")
    for f in rows:
        tag = f"{f['corner']}_{f['branch']}"
        print(f"trim_low_{tag} = {f['low']:.4f}")
        print(f"trim_high_{tag} = {f['high']:.4f}")
        print(f"trim_step_{tag} = {f['step']:.3f}")
        print(f"trim_least_step_{tag} = {f['least']:.3f}")
        print(f"trim_code_{tag} = {f['code']}")

    if "tt" in by_corner:
        print("tt branch at its code with vdd/4 and 3vdd/4 across it:")
        for fraction in (0.25, 0.75):
            other = sweep("tt", fraction)
            for f in rows:
                if f["corner"] == "tt":
                    r = other[f["branch"]][f["code"]]
                    print(f"  {f['branch']} {fraction:.2f} vdd: {r:.0f} ohm "
                          f"({r / f['nearest'] - 1:+.1%} against vdd/2)")
    return 0 if all(f["covers"] and f["fine"] for f in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["tt", "ss", "ff"]))
