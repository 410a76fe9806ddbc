#!/usr/bin/env python3
"""The logic through the stock OpenROAD flow on sky130hd, slow and fast corners with a 5% derate.

python3 bench/flow_tb.py [--work DIR] [--threads N] [--read-only]

Prints setup_slack_ns, hold_slack_ns and route_violations from the flow's own reports. The flow's
lvs target fails as installed, so it is not run here.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE_FOLDER = Path("sky130hd") / "tx_logic" / "base"
CORNERS = ("slow", "fast")
LOG_LINES_SHOWN = 40

SECTION_HEAD = re.compile(r"^=+\n(.+)\n-+$", re.M)
WORST_SETUP = re.compile(r"^worst slack max (\S+)$", re.M)
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)$", re.M)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)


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


def read_results(work):
    reports = work / "reports" / STAGE_FOLDER
    logs = work / "logs" / STAGE_FOLDER
    check_corners(read_text(logs / "6_report.log"))
    finish = read_text(reports / "6_finish.rpt")
    return {
        "setup_slack_ns": setup_slack(finish),
        "hold_slack_ns": hold_slack(finish),
        "route_violations": route_violations(read_text(logs / "5_2_route.log"),
                                             read_text(reports / "5_route_drc.rpt")),
    }


def run_flow(work, threads):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise SystemExit(f"flow: no OpenROAD flow under FLOW_HOME={flow_home!r}")
    work.mkdir(parents=True, exist_ok=True)
    log_path = work / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"PROJECT={ROOT}",
               f"WORK_HOME={work}", f"NUM_CORES={threads}"]
    with log_path.open("w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-LOG_LINES_SHOWN:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise SystemExit(f"flow: make exited {status}, log in {log_path}")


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
        results = read_results(args.work.resolve())
    except ReportError as error:
        raise SystemExit(f"flow: {error}")
    for name, value in results.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
