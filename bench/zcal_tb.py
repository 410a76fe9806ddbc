#!/usr/bin/env python3
"""Impedance calibration at one corner and sample: replica sweeps, logic, driver impedance.

python3 bench/zcal_tb.py                      (as the signoff command bench)
python3 bench/zcal_tb.py tt [--seed N]        (the same on the kit at a corner)
"""

import argparse
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import driver_tb, kit, logic_run  # noqa: E402
from model import zcal  # noqa: E402

ROOT = kit.ROOT
BUILD = ROOT / "build" / "zcal"
CELLS = ("tap_split", "slice_sel", "slice_drv", "slice_sst", "pad_esd", "cal_sel", "ref_div", "cmp")
DCC_MID = 64
SIGNOFF_KEYS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


def kit_environment(corner, seed, folder):
    """Header and netlist files standing in for the signoff run's, at a corner and sample."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, c = kit.header(corner, seed=seed)
    (folder / "header.spice").write_text(header)
    (folder / "netlist.spice").write_text(
        "".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS))
    return {"SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "netlist.spice"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(c["vdd"]),
            "SIGNOFF_CORNER": corner, "SIGNOFF_SEED": "" if seed is None else str(seed)}


def status_failures(found):
    """What the logic's STATUS says went wrong in the two ZCAL searches, empty when both ended done."""
    failures = []
    for loop in ("zpu", "zpd"):
        for bit in (f"{loop}_done", f"{loop}_timeout"):
            if bit not in found:
                raise RuntimeError(f"the logic returned no {bit}")
        if found[f"{loop}_timeout"]:
            failures.append(f"{loop} search timed out")
        elif not found[f"{loop}_done"]:
            failures.append(f"{loop} search did not end done")
    return failures


def calibrate(env):
    folder = Path(env["SIGNOFF_DIR"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    blocks = zcal.measure(folder / "blocks", env=env)
    pu, pd = zcal.decisions(blocks)
    trim = zcal.trim(blocks)

    # the DCC loop is forced to mid-scale through the override, so the logic
    # never reads this curve
    dcc = [0] * DCC_MID + [1] * DCC_MID
    found = logic_run.calibrate(folder / "logic", pu, pd, dcc, override={"dcc": DCC_MID})
    failures = status_failures(found)

    driver_tb.set_codes(found["zpu"], found["zpd"])
    z = driver_tb.pad_impedance(None, env, folder / "zout")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    print(f"zout_pu_ohm = {z['pu']['z']:.3f}")
    print(f"zout_pd_ohm = {z['pd']['z']:.3f}")
    print(f"zpu_code = {found['zpu']}")
    print(f"zpd_code = {found['zpd']}")
    print(f"zpu_timeout = {found['zpu_timeout']}")
    print(f"zpd_timeout = {found['zpd_timeout']}")
    print(f"cmp_offset_mv = {blocks.offset_mv:.3f}")
    print(f"ref_v = {blocks.ref.mean():.5f}")
    for branch in ("pu", "pd"):
        print(f"replica_{branch}_low = {trim[branch]['low']:.4f}")
        print(f"replica_{branch}_high = {trim[branch]['high']:.4f}")
        print(f"replica_{branch}_step_pct = {trim[branch]['step']:.3f}")
        print(f"replica_{branch}_least_step_pct = {trim[branch]['least']:.3f}")
    print(f"zcal_cpu_s = {cpu:.1f}")
    # a time-out is a calibration result, not a failed run: the code went back to
    # mid-scale, and the zout rows judge the impedance it leaves
    for failure in failures:
        print(f"zcal bench: {failure}", file=sys.stderr)
    return 0


def main():
    if os.environ.get("SIGNOFF_HEADER"):
        missing = [name for name in SIGNOFF_KEYS if not os.environ.get(name)]
        if missing:
            sys.exit(f"zcal bench: signoff environment lacks {' '.join(missing)}")
        return calibrate(os.environ)
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(kit.CORNERS))
    parser.add_argument("--seed", type=int, default=None, help="mismatch sample, 1 or more")
    args = parser.parse_args()
    if args.seed is not None and args.seed < 1:
        parser.error("a mismatch sample is 1 or more")
    tag = args.corner if args.seed is None else f"{args.corner}_seed{args.seed}"
    return calibrate(kit_environment(args.corner, args.seed, BUILD / tag))


if __name__ == "__main__":
    sys.exit(main())
