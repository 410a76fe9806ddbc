#!/usr/bin/env python3
"""The logic through the stock OpenROAD flow on sky130hd, slow and fast corners with a 5% derate.

python3 bench/flow_tb.py [--work DIR] [--threads N] [--read-only]

Prints setup_slack_ns, hold_slack_ns and route_violations from the flow's own reports, and the
interface figures that flow/report.tcl writes in the final report session. The flow's lvs target
fails as installed, so it is not run here.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench.child import exit_cause  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
STAGE_FOLDER = Path("sky130hd") / "tx_logic" / "base"
CORNERS = ("slow", "fast")
LOG_LINES_SHOWN = 40
WORK_ENTRIES = {"flow.log", "logs", "objects", "reports", "results"}

SECTION_HEAD = re.compile(r"^=+\n(.+)\n-+$", re.M)
WORST_SETUP = re.compile(r"^worst slack max (\S+)$", re.M)
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)$", re.M)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)

INPUT_GROUPS = ("word", "bus", "rst_n")
OUTPUT_GROUPS = ("bus_rdata", "static")
OUTPUT_NAMES = {"bus_rdata": "bus_rdata", "static": "static_outputs"}
D_BIT = re.compile(r"d\[(\d+)\]")
D_BITS = 16
DECIMAL = re.compile(r"-?\d+\.\d+")
COUNT = re.compile(r"\d+")
# the finish report prints slacks to 10 ps and the interface report to 0.1 ps
FINISH_ROUNDING_NS = 0.005 + 0.00005

# fields of each item after its key, and the corners it is given at
INTERFACE_ITEMS = {
    "worst_setup": (("corner", "decimal", "name", "name"), CORNERS),
    "worst_hold": (("corner", "decimal", "name", "name"), CORNERS),
    "d_latest": (("corner", "decimal", "bit"), ("slow",)),
    "d_earliest": (("corner", "decimal", "bit"), ("fast",)),
    "unconstrained_endpoints": (("count",), None),
    "unconstrained_endpoint": (("name",), None),
    "input_setup": (("corner", "input", "decimal"), CORNERS),
    "input_hold": (("corner", "input", "decimal"), CORNERS),
    "output_latest": (("corner", "output", "decimal"), CORNERS),
    "output_earliest": (("corner", "output", "decimal"), CORNERS),
    "ck78_insertion": (("corner", "decimal"), CORNERS),
}


class ReportError(ValueError):
    pass


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None


def sections(report):
    """{title: body} of an ORFS metrics report, split at its ruled headings."""
    heads = list(SECTION_HEAD.finditer(report))
    found = {}
    for index, head in enumerate(heads):
        end = heads[index + 1].start() if index + 1 < len(heads) else len(report)
        found[head.group(1).strip()] = report[head.end():end]
    return found


def section(report, title):
    found = sections(report)
    if title not in found:
        raise ReportError(f"no section '{title}' in the finish report")
    return found[title]


def setup_slack(report):
    """Worst setup slack over every corner, from report_worst_slack."""
    body = section(report, "finish report_worst_slack")
    match = WORST_SETUP.search(body)
    if not match:
        raise ReportError("report_worst_slack has no 'worst slack max' line")
    return number(match.group(1), "worst slack max")


def hold_slack(report):
    """Worst hold or removal slack: the least of the paths in report_checks -path_delay min."""
    body = section(report, "finish report_checks -path_delay min")
    slacks = [number(value, "hold path slack") for value, _ in SLACK_LINE.findall(body)]
    if not slacks:
        raise ReportError("report_checks -path_delay min holds no path")
    if len(slacks) != body.count("slack ("):
        raise ReportError("report_checks -path_delay min has a slack line that does not parse")
    for value, state in SLACK_LINE.findall(body):
        if (float(value) < 0) != (state == "VIOLATED"):
            raise ReportError(f"hold path slack {value} is marked {state}")
    return min(slacks)


def route_violations(log, drc_report):
    """Violations left by the last detailed-routing iteration; the DRC report must list as many."""
    if ROUTE_DONE not in log:
        raise ReportError("detailed routing did not complete")
    counts = ROUTE_COUNT.findall(log[:log.index(ROUTE_DONE)])
    if not counts:
        raise ReportError("the routing log has no violation count")
    last = counts[-1]
    if not last.isdigit():
        raise ReportError(f"violation count {last!r} is not a whole number")
    listed = len(DRC_ENTRY.findall(drc_report))
    if listed != int(last):
        raise ReportError(f"the routing log counts {last} violations, its DRC report lists {listed}")
    return int(last)


def check_corners(log):
    for corner in CORNERS:
        if f"read_liberty -corner {corner} " not in log:
            raise ReportError(f"the report stage read no Liberty for the {corner} corner")


def read_text(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def field(kind, text, line):
    if kind == "corner":
        if text not in CORNERS:
            raise ReportError(f"interface report: unknown corner {text!r} in {line!r}")
        return text
    if kind == "decimal":
        if not DECIMAL.fullmatch(text):
            raise ReportError(f"interface report: {text!r} is not a number in {line!r}")
        return float(text)
    if kind == "count":
        if not COUNT.fullmatch(text):
            raise ReportError(f"interface report: {text!r} is not a count in {line!r}")
        return int(text)
    if kind == "bit":
        match = D_BIT.fullmatch(text)
        if not match or int(match.group(1)) >= D_BITS:
            raise ReportError(f"interface report: {text!r} is not a bit of d in {line!r}")
        return text
    if kind == "input" and text not in INPUT_GROUPS or kind == "output" and text not in OUTPUT_GROUPS:
        raise ReportError(f"interface report: unknown {kind} group {text!r} in {line!r}")
    if not text or any(character.isspace() for character in text):
        raise ReportError(f"interface report: an empty or spaced name in {line!r}")
    return text


def interface_items(report):
    """{(key, corner or None, group or None): values} of 6_interface.rpt, one item a line."""
    if not report.endswith("\n"):
        raise ReportError("interface report: no newline at its end, so it may be cut short")
    items = {}
    endpoints = []
    for line in report[:-1].split("\n"):
        fields = line.split(" ")
        if fields[0] not in INTERFACE_ITEMS:
            raise ReportError(f"interface report: unknown line {line!r}")
        kinds, _ = INTERFACE_ITEMS[fields[0]]
        if len(fields) != len(kinds) + 1:
            raise ReportError(f"interface report: {len(fields) - 1} fields in {line!r}, not {len(kinds)}")
        values = [field(kind, text, line) for kind, text in zip(kinds, fields[1:])]
        if fields[0] == "unconstrained_endpoint":
            if values[0] in endpoints:
                raise ReportError(f"interface report: unconstrained endpoint {values[0]} listed twice")
            endpoints.append(values[0])
            continue
        corner = values[0] if kinds[0] == "corner" else None
        group = values[1] if len(kinds) > 1 and kinds[1] in ("input", "output") else None
        key = (fields[0], corner, group)
        if key in items:
            raise ReportError(f"interface report: {line!r} repeats an item")
        rest = [value for kind, value in zip(kinds, values) if kind not in ("corner", "input", "output")]
        items[key] = rest
    return items, endpoints


def expected_items():
    keys = set()
    for name, (kinds, corners) in INTERFACE_ITEMS.items():
        if name == "unconstrained_endpoint":
            continue
        groups = INPUT_GROUPS if "input" in kinds else OUTPUT_GROUPS if "output" in kinds else (None,)
        for corner in corners or (None,):
            keys.update((name, corner, group) for group in groups)
    return keys


def parse_interface(report):
    """The interface report of flow/report.tcl: worst paths, d's window, unconstrained endpoints
    and the datasheet's input, output and ck78 insertion figures, every item exactly once."""
    items, endpoints = interface_items(report)
    extra = sorted(set(items) - expected_items(), key=str)
    if extra:
        raise ReportError(f"interface report: {' '.join(part for part in extra[0] if part)} is no item of it")
    missing = sorted(expected_items() - set(items), key=str)
    if missing:
        name, corner, group = missing[0]
        where = " ".join(part for part in (corner, group) if part)
        raise ReportError(f"interface report: no {name}{' ' + where if where else ''} "
                          f"({len(missing)} items missing)")
    count = items[("unconstrained_endpoints", None, None)][0]
    if count != len(endpoints):
        raise ReportError(f"interface report: {count} unconstrained endpoints counted, {len(endpoints)} listed")
    paths = {(name.removeprefix("worst_"), corner): tuple(items[(name, corner, None)])
             for name in ("worst_setup", "worst_hold") for corner in CORNERS}
    return {
        "paths": paths,
        "d_latest": tuple(items[("d_latest", "slow", None)]),
        "d_earliest": tuple(items[("d_earliest", "fast", None)]),
        "unconstrained": endpoints,
        "inputs": {(kind, corner, group): items[(f"input_{kind}", corner, group)][0]
                   for kind in ("setup", "hold") for corner in CORNERS for group in INPUT_GROUPS},
        "outputs": {(kind, corner, group): items[(f"output_{kind}", corner, group)][0]
                    for kind in ("latest", "earliest") for corner in CORNERS for group in OUTPUT_GROUPS},
        "insertion": {corner: items[("ck78_insertion", corner, None)][0] for corner in CORNERS},
    }


def worst_path(interface, check):
    """(corner, slack, startpoint, endpoint) of the least slack over the corners."""
    corner = min(CORNERS, key=lambda name: interface["paths"][(check, name)][0])
    return (corner,) + interface["paths"][(check, corner)]


def check_agreement(figures, interface):
    for check in ("setup", "hold"):
        corner, slack, _, _ = worst_path(interface, check)
        finish = figures[f"{check}_slack_ns"]
        if abs(finish - slack) > FINISH_ROUNDING_NS:
            raise ReportError(f"the finish report's worst {check} slack {finish:g} ns disagrees with "
                              f"the interface report's {slack:g} ns at {corner}")


def interface_figures(interface):
    figures = {
        "d_latest_slow_ns": interface["d_latest"][0],
        "d_earliest_fast_ns": interface["d_earliest"][0],
        "unconstrained_endpoints": len(interface["unconstrained"]),
    }
    for corner in CORNERS:
        figures[f"ck78_insertion_{corner}_ns"] = interface["insertion"][corner]
    for corner in CORNERS:
        for group in INPUT_GROUPS:
            for kind in ("setup", "hold"):
                figures[f"{group}_{kind}_{corner}_ns"] = interface["inputs"][(kind, corner, group)]
        for group in OUTPUT_GROUPS:
            for kind in ("latest", "earliest"):
                figures[f"{OUTPUT_NAMES[group]}_{kind}_{corner}_ns"] = interface["outputs"][(kind, corner, group)]
    return figures


def interface_lines(interface):
    """Plain lines, none of the 'name = number' form, naming the worst paths, d's bits and the
    unconstrained endpoints."""
    lines = []
    for check in ("setup", "hold"):
        corner, slack, start, end = worst_path(interface, check)
        lines.append(f"worst {check} path: {corner} {start} -> {end}, slack {slack:.2f} ns")
    lines.append(f"d latest at slow: {interface['d_latest'][1]}")
    lines.append(f"d earliest at fast: {interface['d_earliest'][1]}")
    lines += [f"unconstrained endpoint: {name}" for name in interface["unconstrained"]]
    return lines


def read_results(work):
    """({name: figure}, plain lines) of a finished run."""
    reports = work / "reports" / STAGE_FOLDER
    logs = work / "logs" / STAGE_FOLDER
    check_corners(read_text(logs / "6_report.log"))
    finish = read_text(reports / "6_finish.rpt")
    figures = {
        "setup_slack_ns": setup_slack(finish),
        "hold_slack_ns": hold_slack(finish),
        "route_violations": route_violations(read_text(logs / "5_2_route.log"),
                                             read_text(reports / "5_route_drc.rpt")),
    }
    interface = parse_interface(read_text(reports / "6_interface.rpt"))
    check_agreement(figures, interface)
    figures.update(interface_figures(interface))
    return figures, interface_lines(interface)


def clear_work(work):
    """Remove an earlier run's work folder, which the flow would reuse for every step whose
    listed inputs did not change."""
    if not work.exists():
        return
    if not work.is_dir() or ROOT.is_relative_to(work):
        raise SystemExit(f"flow: {work} is no work folder to clear")
    foreign = sorted(entry.name for entry in work.iterdir() if entry.name not in WORK_ENTRIES)
    if foreign:
        raise SystemExit(f"flow: {work} holds {', '.join(foreign)}, which no flow run writes; not removing it")
    shutil.rmtree(work)


def run_flow(work, threads):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise SystemExit(f"flow: no OpenROAD flow under FLOW_HOME={flow_home!r}")
    clear_work(work)
    work.mkdir(parents=True)
    log_path = work / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"PROJECT={ROOT}",
               f"WORK_HOME={work}", f"NUM_CORES={threads}"]
    with log_path.open("w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-LOG_LINES_SHOWN:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise SystemExit(f"flow: {exit_cause('make', status)}, log in {log_path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    default_work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default_work)
    parser.add_argument("--threads", type=int, default=2)
    parser.add_argument("--read-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args()

    if not args.read_only:
        run_flow(args.work.resolve(), args.threads)
    try:
        figures, lines = read_results(args.work.resolve())
    except ReportError as error:
        raise SystemExit(f"flow: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    for line in lines:
        print(line)
    sys.stdout.flush()
    if figures["unconstrained_endpoints"]:
        raise SystemExit(f"flow: {figures['unconstrained_endpoints']} unconstrained endpoints")


if __name__ == "__main__":
    main()
