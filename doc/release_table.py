"""Print the datasheet's table of locked rows from a sign-off run.

python3 doc/release_table.py build/signoff/lane/report.json build/signoff/final_mux/report.json
"""

import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
HEADER = ["row", "where", "value", "unit", "netlist"]

# view of each bench's figures, as the datasheet names them
VIEWS = {"lane": "T", "model": "M", "driver": "S", "zcal": "S", "dcc": "T",
         "logic": "R", "flow": "F", "final_mux": "X", "training": "M"}
# the agreement rows compare the model with the transistor lane
ROW_VIEWS = {"model_height_agreement": "M, T", "model_width_agreement": "M, T"}


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    raise ReportError(f"locked row {row['name']} has no min or max")


def load_limits(path):
    try:
        with open(path, "rb") as stream:
            limits = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    rows = limits.get("spec")
    if not rows:
        raise ReportError(f"{path}: no [[spec]] row")
    return rows


def load_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise ReportError(f"{path}: no checks")
    if "spec" not in report["checks"]:
        raise ReportError(f"{path}: the spec check was not run (verdict {report.get('verdict')})")
    items = report["checks"]["spec"].get("items")
    if not isinstance(items, list):
        raise ReportError(f"{path}: the spec check has no items")
    status = {}
    for item in items:
        try:
            status[item["name"]] = item["status"]
        except (TypeError, KeyError):
            raise ReportError(f"{path}: a spec item without name or status") from None
    return report, status


def load_values(path):
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise ReportError(f"{path}: header is not {','.join(HEADER)}")
    values = {}
    for count, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise ReportError(f"{path}, line {count}: {len(line)} fields")
        row, where, value = line[0], line[1], line[2]
        corner = where.split()[0].rstrip(",") if where.split() else ""
        if corner not in CORNERS:
            raise ReportError(f"{path}, line {count}: corner {where!r} is not one of {', '.join(CORNERS)}")
        values.setdefault(row, {}).setdefault(corner, []).append(number(value, f"{path}, line {count}"))
    return values


def cell(numbers):
    if not numbers:
        return ""
    low, high = min(numbers), max(numbers)
    return f"{low:.6g}" if low == high else f"{low:.6g} to {high:.6g}"


def project_rows(path, required):
    """The configuration's own [[spec]] rows, which the locked limits do not hold; none
    when the default configuration is missing."""
    path = Path(path)
    if not path.is_file():
        if required:
            raise ReportError(f"{path}: no configuration")
        return []
    try:
        with open(path, "rb") as stream:
            rows = tomllib.load(stream).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    return [dict(row, project=True) for row in rows]


def table_rows(report_path, limits_path=None, config_path=None):
    report_path = Path(report_path)
    report, status = load_report(report_path)
    name = report.get("name")
    if not name:
        raise ReportError(f"{report_path}: no configuration name")
    rows = load_limits(limits_path or ROOT / "signoff" / f"{name}.limits.toml")
    rows += project_rows(config_path or ROOT / "signoff" / f"{name}.toml", config_path is not None)
    values = load_values(report_path.parent / "spec" / "values.csv")
    known = {row["name"] for row in rows}
    if strays := sorted(set(values) - known):
        raise ReportError(f"{report_path}: rows neither locked nor the project's: {', '.join(strays)}")

    found = []
    for row in rows:
        measured = values.get(row["name"])
        if not measured:
            raise ReportError(f"{report_path}: row {row['name']} has no value")
        if row.get("stretch"):
            result = "stretch"
        elif row["name"] not in status:
            raise ReportError(f"{report_path}: row {row['name']} was not judged")
        else:
            result = {"pass": "met", "fail": "missed", "error": "error"}.get(status[row["name"]])
            if result is None:
                raise ReportError(f"{report_path}: row {row['name']} has status {status[row['name']]!r}")
        bench = row["figure"].split(".")[0]
        limit = limit_text(row) + (" (project)" if row.get("project") else "")
        found.append([row["name"], limit, *(cell(measured.get(corner, [])) for corner in CORNERS),
                      bench, ROW_VIEWS.get(row["name"], VIEWS.get(bench, "?")), result])
    return report, found


def rst(rows):
    header = ["Row", "Limit", *CORNERS, "Bench", "View", "Result"]
    widths = [max(len(line[i]) for line in [header, *rows]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(fields):
        return "  ".join(field.ljust(width) for field, width in zip(fields, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet table of the locked rows from sign-off reports")
    parser.add_argument("reports", nargs="+", help="build/signoff/NAME/report.json")
    parser.add_argument("--limits", nargs="*", help="limits files in the order of the reports (default signoff/NAME.limits.toml)")
    args = parser.parse_args(argv)
    if args.limits and len(args.limits) != len(args.reports):
        parser.error("give one limits file for each report")

    rows, sources = [], []
    try:
        for index, path in enumerate(args.reports):
            report, found = table_rows(path, args.limits[index] if args.limits else None)
            rows += found
            sources.append(f"{path} ({report.get('name')}, verdict {report.get('verdict')})")
    except ReportError as error:
        print(f"release_table: {error}", file=sys.stderr)
        return 1

    print(f".. generated by python3 doc/release_table.py from {'; '.join(sources)}")
    print()
    print(rst(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
