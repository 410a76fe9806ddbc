"""Cases of the logic bench from the calibration model at the typical corner.

python3 -m model.cases [--folder build/cases] [--without-blocks]

Writes tests/cases/logic/<case>/ (pu.mem, pd.mem, dcc.mem, case.toml). The model's
curves come from block runs made by this command: the zcal replicas and comparator,
and the duty path at three bench duties. Nothing is read from an earlier run. Made-up
curves (stuck comparators, balances on the range ends) need no block run. Cases
that only change what the bench writes on the bus hold a case.toml alone, naming
the case whose curves they use. --without-blocks rewrites the made-up and bus cases
alone and leaves the others as they are.
"""

import argparse
import math
import shutil
import sys
from pathlib import Path

import numpy as np

from bench import logic_run
from model import dcc, zcal

ROOT = logic_run.ROOT
CASES = ROOT / "tests" / "cases" / "logic"
CORNER = "tt"

# bench resistors that put the pull-up balance two codes from each end
END_MARGIN = 2
# bench clock duties whose balance falls near the ends of the DCC range at tt
DUTY_LOW_CODE = 0.65
DUTY_HIGH_CODE = 0.35
PRESETS = [0, 6, 13, 14, 15, 3]
# forced codes far from each loop's balance at tt, so a search left running would time out
FORCED = {"dcc": 10, "zpu": 20, "zpd": 40}


def end_resistors(blocks):
    """Bench resistors that balance the pull-up replica END_MARGIN codes inside each end."""
    ohms = zcal.pull_up_ohms(blocks)
    return float(ohms[END_MARGIN]), float(ohms[zcal.CODES - 1 - END_MARGIN])


def constant(value):
    return ([value] * logic_run.CURVES["pu"], [value] * logic_run.CURVES["pd"],
            [value] * logic_run.CURVES["dcc"])


def balance_at_end(top):
    """Curves whose every loop balances between an end code and its neighbour, the top
    code when top is set and code 0 otherwise. The pull-down curve is the same for every
    pull-up code. A high pull-up or DCC decision steps the code down, a high pull-down
    one up."""
    def steps_down(size):
        low = size - 2 if top else 0
        return [int(code > low) for code in range(size)]

    pd_row = [1 - down for down in steps_down(64)]
    return steps_down(logic_run.CURVES["pu"]), pd_row * 64, steps_down(logic_run.CURVES["dcc"])


def build(folder):
    """Block runs at tt and the case curves formed from them, by case name."""
    folder = Path(folder)
    blocks_z = zcal.measure(folder / "zcal", corner=CORNER)
    blocks_d = {duty: dcc.measure(folder / f"dcc_{round(100 * duty)}", duty, corner=CORNER)
                for duty in (0.5, DUTY_LOW_CODE, DUTY_HIGH_CODE)}
    curve_d = {duty: dcc.decisions(blocks) for duty, blocks in blocks_d.items()}
    pu, pd = zcal.decisions(blocks_z)
    low_ohms, high_ohms = end_resistors(blocks_z)
    pu_low, pd_low = zcal.decisions(blocks_z, rzq=low_ohms)
    pu_high, pd_high = zcal.decisions(blocks_z, rzq=high_ohms)
    pu_open, pd_open = zcal.decisions(blocks_z, rzq=math.inf)
    pu_short, pd_short = zcal.decisions(blocks_z, rzq=0.0)

    offsets = (f"comparator offsets {blocks_z.offset_mv:.2f} mV (zcal) and "
               f"{blocks_d[0.5].offset_mv:.2f} mV (dcc at 50%)")
    cases = {
        "nominal": (f"tt, {blocks_z.rbench:.0f} ohm on zq, 50% bench clock, {offsets}",
                    (pu, pd, curve_d[0.5]), {}),
        "low_end": (f"tt, {low_ohms:.0f} ohm on zq and a {100 * DUTY_LOW_CODE:.0f}% bench clock, "
                    "so every loop balances near code 0", (pu_low, pd_low, curve_d[DUTY_LOW_CODE]), {}),
        "high_end": (f"tt, {high_ohms:.0f} ohm on zq and a {100 * DUTY_HIGH_CODE:.0f}% bench clock, "
                     "so every loop balances near its top code",
                     (pu_high, pd_high, curve_d[DUTY_HIGH_CODE]), {}),
        "zq_open": ("tt, zq pad open: the pull-up step times out, the pull-down step converges",
                    (pu_open, pd_open, curve_d[0.5]), {}),
        "zq_short": ("tt, zq pad shorted to vss: the pull-up step times out",
                     (pu_short, pd_short, curve_d[0.5]), {}),
        "preset_change": ("tt nominal curves, then preset writes after calibration",
                          (pu, pd, curve_d[0.5]), {"presets": PRESETS}),
    }
    cases.update(synthetic_cases())
    cases.update(shared_cases())
    return cases


def synthetic_cases():
    """Cases on curves made up without block runs, for the ends of the code ranges."""
    return {
        "stuck_low": ("both comparators stuck low: the DCC and pull-up searches run up to their "
                      "top codes and the pull-down search down to code 0, and each times out to "
                      "mid-scale on the decision that would step past its end",
                      constant(0), {"timing": {"zcal": 6, "dcc": 16}}),
        "stuck_high": ("both comparators stuck high: the DCC and pull-up searches run down to code "
                       "0 and the pull-down search up to its top code, and each times out to "
                       "mid-scale on the decision that would step past its end", constant(1), {}),
        "balance_at_code_0": ("every loop balances between codes 0 and 1: each search steps down "
                              "to code 0, keeps it and ends with done and time-out",
                              balance_at_end(top=False), {}),
        "balance_at_top_code": ("every loop balances between its top code and the one below: each "
                                "search steps up to the top code, keeps it and ends with done and "
                                "time-out", balance_at_end(top=True), {}),
    }


def shared_cases():
    """Cases on the nominal curves that differ only in their bus writes."""
    cases = {"recalibration": ("tt nominal curves, then a start write after calibration: "
                               "drv_en falls before the codes move, and the same codes return",
                               None, {"curves": "nominal", "restart": True})}
    for loop, code in FORCED.items():
        cases[f"override_{loop}"] = (
            f"tt nominal curves, {loop} forced to {code} after its search's first step: "
            "the search ends without a time-out and the later steps go on",
            None, {"curves": "nominal", "override": {"loop": loop, "code": code}})
    for phase in range(logic_run.RELEASE_PHASES):
        cases[f"reset_phase_{phase}"] = (
            f"tt nominal curves, rst_n released {1.6 * phase:.1f} ns after a ck78 rising edge: "
            "every loop runs and converges", None, {"curves": "nominal", "release_phase": phase})
    for loop in logic_run.LOOPS:
        cases[f"held_{loop}"] = (
            f"tt nominal curves, the {loop} search misses its launch edge: its loop times out "
            "to mid-scale within a few cycles and the sequence goes on",
            None, {"curves": "nominal", "held": loop})
    cases["training_limits"] = (
        "tt nominal curves, then training through UPDATE: each coefficient step at 0, at 18, "
        "at the sum limit and into a pair the slices cannot form, both increments at sum 17, "
        "reserved and c(0) requests, preset loads, and train cleared and set again",
        None, {"curves": "nominal", "training": "limits"})
    cases["training_calibration"] = (
        "tt nominal curves, updates and preset loads written during the sequence that reset "
        "began and during a restart: each is refused as not updated and the coefficients keep "
        "their values", None, {"curves": "nominal", "training": "calibration"})
    cases["training_reset"] = (
        "tt nominal curves, rst_n asserted in the middle of training: coefficients, train, "
        "status and selects return to their reset values (preset 0) and calibration runs again",
        None, {"curves": "nominal", "training": "reset"})
    return cases


def toml_value(value):
    if isinstance(value, dict):
        return "{" + ", ".join(f"{k} = {toml_value(v)}" for k, v in value.items()) + "}"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace('"', "'") + '"'
    return str(value)


GENERATED = "generated by python3 -m model.cases"


def case_text(about, settings):
    lines = [f"# {GENERATED}", f"about = {toml_value(about)}"]
    lines += [f"{key} = {toml_value(value)}" for key, value in settings.items()]
    return "\n".join(lines) + "\n"


def write_case(folder, about, curves, settings):
    """One case folder; curves None leaves the curve files to the case named in settings."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if curves is not None:
        pu, pd, curve = curves
        logic_run.write_curves(folder, pu, pd, curve, about=f"{GENERATED}: {about}")
    (folder / "case.toml").write_text(case_text(about, settings))


def write(cases, target=CASES, whole=True):
    """Case folders in target, which whole clears first; otherwise only the folders of
    the given cases are replaced."""
    target = Path(target)
    if whole and target.exists():
        shutil.rmtree(target)
    for name, (about, curves, settings) in cases.items():
        if (target / name).exists():
            shutil.rmtree(target / name)
        write_case(target / name, about, curves, settings)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=str(ROOT / "build" / "cases"), help="block runs")
    parser.add_argument("--target", default=str(CASES))
    parser.add_argument("--without-blocks", action="store_true",
                        help="only the cases that need no block run, leaving the others as they are")
    args = parser.parse_args()
    if args.without_blocks:
        cases = {**synthetic_cases(), **shared_cases()}
    else:
        cases = build(args.folder)
    write(cases, args.target, whole=not args.without_blocks)
    for name, (about, curves, settings) in cases.items():
        if curves is None:
            print(f"{name}: {about} (curves of {settings['curves']})")
            continue
        flips = [int(np.count_nonzero(np.diff(np.asarray(c)))) for c in curves]
        print(f"{name}: {about} (flips in pu, pd, dcc: {flips})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
