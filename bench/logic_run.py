"""Icarus runs of the lane logic: calibration around transfer curves, preset selects."""

import re
import shutil
import subprocess
from pathlib import Path

from bench.child import exit_cause

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "tx_logic"

CURVES = {"pu": 64, "pd": 4096, "dcc": 128}
LOOPS = ("dcc", "zpu", "zpd")
WIDTHS = {"dcc": 7, "zpu": 6, "zpd": 6}
MID = {"dcc": 64, "zpu": 32, "zpd": 32}
LIMITS = {"dcc": 128, "zpu": 64, "zpd": 64}
TAPS = ("pre", "main", "post")
SLICES = 7
PRESETS = 16
# reset releases of the logic bench, a quarter ck156 period apart over one ck78 period
RELEASE_PHASES = 8

STATUS_BITS = ("busy", "dcc_done", "dcc_timeout", "zpu_done", "zpu_timeout",
               "zpd_done", "zpd_timeout", "drv_en")

FINISH_LINE = re.compile(r"\S+:\d+: \$finish(\(\d+\))? called at \d+ \(\S+\)")

# reset values of the TIMING register, set once in the RTL
TIMING_HEADER = RTL / "calibration.svh"
INTERVAL_LINE = re.compile(r"localparam logic \[7:0\] (ZCAL|DCC)_INTERVAL = 8'd(\d+);")


def read_intervals(path=TIMING_HEADER):
    """ZCAL and DCC decision intervals at reset, from their localparam lines in the header.
    A missing, repeated or garbled line, or a value outside 1 to 255, raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no timing header {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if "_INTERVAL" not in line:
            continue
        match = INTERVAL_LINE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: {line.strip()!r} is not an interval line")
        key = match[1].lower()
        value = int(match[2])
        if key in found:
            raise ValueError(f"{path}:{number}: {key} interval given twice")
        if not 1 <= value <= 255:
            raise ValueError(f"{path}:{number}: {key} interval {value} is outside 1 to 255")
        found[key] = value
    missing = {"zcal", "dcc"} - set(found)
    if missing:
        raise ValueError(f"{path}: no {' or '.join(sorted(missing))} interval")
    return found


INTERVALS = read_intervals()


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not installed")
    return path


def sources(rtl=RTL):
    files = sorted(Path(rtl).glob("*.sv"))
    if not any(f.stem == TOP for f in files):
        raise RuntimeError(f"no {TOP}.sv in {rtl}")
    return files


def compile_bench(folder, bench, rtl=RTL, parameters=None):
    """Compile the logic in rtl with one testbench top from its tb folder into
    folder/<bench>.vvp, with the top's parameters set from a mapping. Any message
    from iverilog fails, since its warnings and 'sorry' notes mark constructs that
    it simulates other than written."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = Path(rtl).resolve()
    testbenches = rtl / "tb"
    bench_file = testbenches / f"{bench}.sv"
    if not bench_file.is_file():
        raise RuntimeError(f"no testbench {bench_file}")
    image = folder / f"{bench}.vvp"
    command = [tool("iverilog"), "-g2012", "-I", str(rtl), "-I", str(testbenches),
               "-s", bench, "-o", str(image)]
    command += [f"-P{bench}.{name}={value}" for name, value in (parameters or {}).items()]
    command += [*map(str, sources(rtl)), str(bench_file)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{bench}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file() or result.stdout or result.stderr:
        raise RuntimeError(f"{exit_cause('iverilog', result.returncode)} on {bench}:\n"
                           f"{result.stdout}{result.stderr}")
    return image


def simulate(image, arguments=(), log=None):
    """Run a compiled bench and return its printed lines, the $finish note left out.
    A non-zero exit, an Icarus error or warning fails the run."""
    image = Path(image).resolve()
    result = subprocess.run([tool("vvp"), "-n", str(image), *arguments],
                            capture_output=True, text=True, cwd=image.parent)
    log = Path(log) if log else image.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise RuntimeError(f"{exit_cause('vvp', result.returncode)} on {image.name}:\n{text}")
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    for line in lines + result.stderr.splitlines():
        if re.search(r"\b(error|warning|fatal)\b", line, re.IGNORECASE):
            raise RuntimeError(f"vvp {image.name}: {line}")
    return [line for line in lines if not FINISH_LINE.fullmatch(line.strip())]


def check_curve(name, values):
    if name not in CURVES:
        raise ValueError(f"unknown curve {name!r}")
    values = list(values)
    if len(values) != CURVES[name]:
        raise ValueError(f"{name} curve has {len(values)} values, not {CURVES[name]}")
    for k, value in enumerate(values):
        if value not in (0, 1):
            raise ValueError(f"{name} curve value {k} is {value!r}, not 0 or 1")
    return [int(value) for value in values]


def write_curves(folder, pu, pd, dcc, about=None):
    """Write pu.mem, pd.mem and dcc.mem in the $readmemb format of the logic benches."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, values in (("pu", pu), ("pd", pd), ("dcc", dcc)):
        values = check_curve(name, values)
        header = f"// {about}\n" if about else ""
        path = folder / f"{name}.mem"
        path.write_text(header + "".join(f"{value}\n" for value in values))
        paths[name] = path
    return paths


def read_curve(path, name):
    """A curve file: '//' comment lines at the top, then one '0' or '1' a line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no curve file {path}")
    lines = path.read_text().splitlines()
    start = 0
    while start < len(lines) and lines[start].lstrip().startswith("//"):
        start += 1
    values = []
    for number, line in enumerate(lines[start:], start + 1):
        if line.strip() not in ("0", "1"):
            raise ValueError(f"{path}:{number}: {line!r} is not 0 or 1")
        values.append(int(line.strip()))
    return check_curve(name, values)


def read_curves(folder):
    return {name: read_curve(Path(folder) / f"{name}.mem", name) for name in CURVES}


def check_code(loop, code):
    if loop not in WIDTHS:
        raise ValueError(f"unknown loop {loop!r}")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** WIDTHS[loop]:
        raise ValueError(f"{loop} code {code!r} is outside 0 to {2 ** WIDTHS[loop] - 1}")
    return code


def check_intervals(timing):
    timing = dict(timing or {})
    for key, value in timing.items():
        if key not in INTERVALS:
            raise ValueError(f"unknown decision interval {key!r}")
        if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= 255:
            raise ValueError(f"{key} interval {value!r} is outside 1 to 255 cycles")
    return timing


def max_cycles(timing=None):
    """Cycles that the longest sequence (every loop timing out) takes, with room to spare."""
    timing = {**INTERVALS, **check_intervals(timing)}
    dcc = max(timing["dcc"], 4)
    zcal = max(timing["zcal"], 4)
    return LIMITS["dcc"] * dcc + (LIMITS["zpu"] + LIMITS["zpd"]) * zcal + 100


TRACE = re.compile(r"trace (\d+) (dcc|zpu|zpd) (\d+)")
RESULT = re.compile(r"result cycles=(\d+) busy=([01]) drv_en=([01]) status=(\d+) "
                    r"dcc=(\d+) zpu=(\d+) zpd=(\d+)")


def parse_calibration(lines):
    """Result and training trace from the printed lines of calibrate_tb."""
    trace = []
    result = None
    for line in lines:
        line = line.strip()
        if match := TRACE.fullmatch(line):
            trace.append((int(match[1]), match[2], int(match[3])))
        elif match := RESULT.fullmatch(line):
            if result is not None:
                raise RuntimeError("two result lines")
            result = match
        else:
            raise RuntimeError(f"unexpected line {line!r}")
    if result is None:
        raise RuntimeError("no result line")
    if {loop for cycle, loop, code in trace if cycle == 0} != set(LOOPS):
        raise RuntimeError("trace lacks the codes at reset")
    status = int(result[4])
    found = {"cycles": int(result[1]), "dcc": int(result[5]), "zpu": int(result[6]),
             "zpd": int(result[7]), "status": status, "trace": trace}
    for bit, name in enumerate(STATUS_BITS):
        found[name] = (status >> bit) & 1
    if found["busy"] != int(result[2]) or found["drv_en"] != int(result[3]):
        raise RuntimeError("STATUS disagrees with the busy and drv_en outputs")
    return found


def calibrate(folder, pu, pd, dcc, override=None, timing=None):
    """Run the reset-started calibration in Icarus around three transfer curves.

    pu, pd and dcc are lists of 0/1 comparator outputs indexed as in the curve files.
    override maps a loop ("dcc", "zpu", "zpd") to a code, forced through CODES with its
    CTRL override bit, so that the sequencer skips that search. timing sets the decision
    intervals ({"zcal": N, "dcc": N}, ck78 cycles). Returns the found codes, the STATUS
    bits, the ck78 cycle count and the trace of (cycle, loop, code) at every code change.
    Raises when the sequence does not end within the cycles that every loop timing out
    would take.
    """
    folder = Path(folder).resolve()
    write_curves(folder, pu, pd, dcc)
    override = {loop: check_code(loop, code) for loop, code in (override or {}).items()}
    timing = check_intervals(timing)
    limit = max_cycles(timing)
    arguments = [f"+curves={folder}", f"+max_cycles={limit}"]
    mask = sum(1 << LOOPS.index(loop) for loop in override)
    if mask:
        arguments.append(f"+override={mask}")
    arguments += [f"+forced_{loop}={code}" for loop, code in override.items()]
    arguments += [f"+{key}_interval={value}" for key, value in timing.items()]

    image = compile_bench(folder, "calibrate_tb")
    found = parse_calibration(simulate(image, arguments))
    if found["busy"]:
        raise RuntimeError(f"calibration did not end within {limit} cycles")
    return found


PRESET_LINE = re.compile(r"preset (\d+) sel=([01]{21}) selb=([01]{21})")


def parse_selects(lines):
    """Taps of the 7 slices for each preset index from the printed lines of presets_tb."""
    table = {}
    for line in lines:
        match = PRESET_LINE.fullmatch(line.strip())
        if not match:
            raise RuntimeError(f"unexpected line {line!r}")
        index = int(match[1])
        if index in table or index >= PRESETS:
            raise RuntimeError(f"preset {index} printed twice or out of range")
        sel = int(match[2], 2)
        selb = int(match[3], 2)
        if sel ^ selb != 2 ** (3 * SLICES) - 1:
            raise RuntimeError(f"preset {index}: selb is not the complement of sel")
        taps = []
        for s in range(SLICES):
            group = (sel >> (3 * s)) & 7
            if group not in (1, 2, 4):
                raise RuntimeError(f"preset {index}: slice {s} select {group:03b} is not one-hot")
            taps.append(TAPS[group.bit_length() - 1])
        table[index] = taps
    if sorted(table) != list(range(PRESETS)):
        raise RuntimeError(f"presets printed: {sorted(table)}")
    return [table[index] for index in range(PRESETS)]


def preset_selects(folder):
    """Write each preset index into CTRL in Icarus and read back the slice selects.
    Returns 16 lists of 7 taps ('pre', 'main', 'post'), slice 0 first."""
    image = compile_bench(folder, "presets_tb")
    return parse_selects(simulate(image))
