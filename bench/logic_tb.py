#!/usr/bin/env python3
"""Logic bench: the calibration loops closed around transfer curves in Icarus, then the reset test.

python3 bench/logic_tb.py [--cases DIR] [--folder DIR]

Failed checks are explained on stderr. The runs go to $SIGNOFF_DIR when signoff sets it.
"""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import logic_run  # noqa: E402

ROOT = logic_run.ROOT

# written by `python3 -m model.cases` from the model's transfer curves
CASES = ROOT / "tests" / "cases" / "logic"

REASONS_PRINTED = 20
MAX_PRESETS = 64
CASE_KEYS = {"about", "presets", "timing", "curves", "restart", "override", "release_phase", "held",
             "training"}
CASE_LINE = re.compile(r"case_(cycles|failures) = (\d+)")
FAIL_LINE = re.compile(r"fail \S+: .+")
RESET_LINE = re.compile(r"reset_(outputs|unknowns) = (\d+)")


class CaseError(ValueError):
    pass


def read_case(folder):
    """Curves and settings of one case folder; a missing or garbled file raises CaseError."""
    folder = Path(folder)
    settings_path = folder / "case.toml"
    if not settings_path.is_file():
        raise CaseError(f"{folder.name}: no case.toml")
    try:
        with settings_path.open("rb") as handle:
            settings = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{folder.name}: case.toml: {error}") from error
    unknown = set(settings) - CASE_KEYS
    if unknown:
        raise CaseError(f"{folder.name}: unknown keys {sorted(unknown)} in case.toml")
    about = settings.get("about")
    if not isinstance(about, str) or not about.strip():
        raise CaseError(f"{folder.name}: case.toml has no about")
    presets = settings.get("presets", [])
    if not isinstance(presets, list) or not all(
            isinstance(p, int) and not isinstance(p, bool) and 0 <= p < logic_run.PRESETS
            for p in presets) or len(presets) > MAX_PRESETS:
        raise CaseError(f"{folder.name}: presets {presets!r} are not up to {MAX_PRESETS} indices 0 to 15")
    restart = settings.get("restart", False)
    if not isinstance(restart, bool):
        raise CaseError(f"{folder.name}: restart {restart!r} is not true or false")
    override = read_override(folder.name, settings.get("override"))
    release_phase = settings.get("release_phase")
    if release_phase is not None and (isinstance(release_phase, bool) or not isinstance(release_phase, int)
                                      or not 0 <= release_phase < logic_run.RELEASE_PHASES):
        raise CaseError(f"{folder.name}: release_phase {release_phase!r} is not 0 to {logic_run.RELEASE_PHASES - 1}")
    held = settings.get("held")
    if held is not None and held not in logic_run.LOOPS:
        raise CaseError(f"{folder.name}: held {held!r} is not one of {', '.join(logic_run.LOOPS)}")
    if held is not None and override is not None:
        raise CaseError(f"{folder.name}: held and override together")
    training = settings.get("training")
    if training is not None and training not in logic_run.TRAINING:
        raise CaseError(f"{folder.name}: training {training!r} is not one of {', '.join(logic_run.TRAINING)}")
    curve_folder = read_curve_folder(folder, settings.get("curves"))
    try:
        timing = logic_run.check_intervals(settings.get("timing", {}))
        curves = logic_run.read_curves(curve_folder)
    except ValueError as error:
        raise CaseError(f"{folder.name}: {error}") from error
    return {"name": folder.name, "folder": curve_folder.resolve(), "about": about,
            "presets": presets, "timing": timing, "curves": curves, "restart": restart,
            "override": override, "release_phase": release_phase, "held": held, "training": training}


def read_override(name, override):
    """An override written during one loop's search: {loop = "zpu", code = 20}."""
    if override is None:
        return None
    if not isinstance(override, dict) or set(override) != {"loop", "code"}:
        raise CaseError(f"{name}: override {override!r} is not {{loop, code}}")
    try:
        logic_run.check_code(override["loop"], override["code"])
    except (ValueError, TypeError) as error:
        raise CaseError(f"{name}: override: {error}") from error
    return dict(override)


def read_curve_folder(folder, other):
    """The folder that holds a case's curves: its own, or a sibling case's named by curves."""
    if other is None:
        return folder
    if not isinstance(other, str) or not other or "/" in other or other in (".", "..", folder.name):
        raise CaseError(f"{folder.name}: curves {other!r} is not another case's name")
    own = sorted(path.name for path in folder.glob("*.mem"))
    if own:
        raise CaseError(f"{folder.name}: curves names {other}, but the folder holds {own}")
    return folder.parent / other


def case_folders(cases):
    cases = Path(cases)
    if not cases.is_dir():
        raise RuntimeError(f"no case folder {cases}")
    folders = sorted(path for path in cases.iterdir() if path.is_dir())
    if not folders:
        raise RuntimeError(f"no cases in {cases}")
    return folders


def parse_case(lines):
    """Failure count and reasons from the printed lines of one logic_bench run."""
    figures = {}
    reasons = []
    for line in lines:
        line = line.strip()
        if match := CASE_LINE.fullmatch(line):
            if match[1] in figures:
                raise RuntimeError(f"case_{match[1]} printed twice")
            figures[match[1]] = int(match[2])
        elif FAIL_LINE.fullmatch(line):
            reasons.append(line)
        else:
            raise RuntimeError(f"unexpected line {line!r}")
    if set(figures) != {"cycles", "failures"}:
        raise RuntimeError(f"case lines missing: {sorted({'cycles', 'failures'} - set(figures))}")
    if len(reasons) != min(figures["failures"], REASONS_PRINTED):
        raise RuntimeError(f"{figures['failures']} failures counted, {len(reasons)} given")
    return figures["failures"], figures["cycles"], reasons


def run_case(image, case, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [f"+case={case['name']}", f"+curves={case['folder']}", f"+reasons={REASONS_PRINTED}",
                 f"+max_cycles={logic_run.max_cycles(case['timing'])}"]
    arguments += [f"+{key}_interval={value}" for key, value in case["timing"].items()]
    if case["restart"]:
        arguments.append("+restart=1")
    if case["override"]:
        loop = logic_run.LOOPS.index(case["override"]["loop"])
        arguments += [f"+override={loop}", f"+forced={case['override']['code']}"]
    if case["release_phase"] is not None:
        arguments.append(f"+release_phase={case['release_phase']}")
    if case["held"]:
        arguments.append(f"+held={logic_run.LOOPS.index(case['held'])}")
    if case["training"]:
        arguments.append(f"+training={case['training']}")
    if case["presets"]:
        presets = folder / "presets.mem"
        presets.write_text("".join(f"{index:x}\n" for index in case["presets"]))
        arguments += [f"+presets={presets.resolve()}", f"+preset_count={len(case['presets'])}"]
    return parse_case(logic_run.simulate(image, arguments, log=folder / "bench.log"))


def parse_reset(lines):
    figures = {}
    for line in lines:
        match = RESET_LINE.fullmatch(line.strip())
        if not match or match[1] in figures:
            raise RuntimeError(f"unexpected line {line!r}")
        figures[match[1]] = int(match[2])
    if set(figures) != {"outputs", "unknowns"} or figures["outputs"] == 0:
        raise RuntimeError(f"reset test printed {figures}")
    return figures["unknowns"]


def reset_test(folder, rtl=logic_run.RTL):
    """Unknown output bits of the top during and after reset, all inputs driven known."""
    image = logic_run.compile_bench(folder, "reset_tb", rtl)
    return parse_reset(logic_run.simulate(image))


def run(cases=CASES, folder=None, rtl=logic_run.RTL):
    """Every case folder, then the reset test. Returns failures, cases and reset_unknowns."""
    folder = Path(folder or ROOT / "build" / "logic" / "bench").resolve()
    image = logic_run.compile_bench(folder, "logic_bench", rtl)
    failures = 0
    count = 0
    for case_folder in case_folders(cases):
        count += 1
        try:
            case = read_case(case_folder)
        except CaseError as error:
            failures += 1
            print(f"fail {error}", file=sys.stderr)
            continue
        case_failures, cycles, reasons = run_case(image, case, folder / case["name"])
        failures += case_failures
        for reason in reasons:
            print(reason, file=sys.stderr)
        print(f"case {case['name']}: {case_failures} failed checks in {cycles} cycles ({case['about']})")
    unknowns = reset_test(folder / "reset", rtl)
    return {"failures": failures, "cases": count, "reset_unknowns": unknowns}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cases", default=CASES)
    parser.add_argument("--folder")
    args = parser.parse_args()
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    figures = run(args.cases, folder)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
