"""Icarus runs of the lane logic: calibration around transfer curves, preset selects, FFE training."""

import re
import shutil
import subprocess
from pathlib import Path

from bench import gen_driver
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
# training scenarios of the logic bench
TRAINING = ("limits", "calibration", "reset")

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


# training through UPDATE: request codes of the coefficient update field, status codes
# of the status report field
REQUEST_CODES = {"hold": 0, "increment": 1, "decrement": 2, "reserved": 3}
STATUS_NAMES = ("not_updated", "updated", "minimum", "maximum")
REQUEST_SHIFT = {"pre": 0, "main": 2, "post": 4}
PRESET_BIT = 13
UNITS = sum(gen_driver.WEIGHTS)
PAIR_LIMIT = 32

STEP_LINE = re.compile(r"step (\d+) npre=(\d+) npost=(\d+) nmain=(\d+) status=([01]{6}) "
                       r"sel=([01]{21}) selb=([01]{21})")
PAIR_LINE = re.compile(r"pair (\d+) (\d+) formable=([01]) sel=([01]{21})")


def taps_of(sel, what):
    """The 7 slice taps of a select word, slice 0 first; a group that is not one-hot raises."""
    taps = []
    for s in range(SLICES):
        group = (sel >> (3 * s)) & 7
        if group not in (1, 2, 4):
            raise RuntimeError(f"{what}: slice {s} select {group:03b} is not one-hot")
        taps.append(TAPS[group.bit_length() - 1])
    return taps


def request_word(request):
    """UPDATE word and CTRL preset index of one training step, from a dict such as
    {"pre": "increment", "post": "hold"} or {"preset": 14}."""
    if not isinstance(request, dict) or not request:
        raise ValueError(f"request {request!r} is not a dict of taps and a preset")
    unknown = set(request) - set(REQUEST_SHIFT) - {"preset"}
    if unknown:
        raise ValueError(f"request {request!r}: unknown keys {sorted(unknown)}")
    word = 0
    for tap, shift in REQUEST_SHIFT.items():
        code = request.get(tap, "hold")
        if code not in REQUEST_CODES:
            raise ValueError(f"request {request!r}: {tap} {code!r} is not one of {', '.join(REQUEST_CODES)}")
        word |= REQUEST_CODES[code] << shift
    index = request.get("preset")
    if index is None:
        return word, 0
    if isinstance(index, bool) or not isinstance(index, int) or not 0 <= index < PRESETS:
        raise ValueError(f"request {request!r}: preset {index!r} is not 0 to {PRESETS - 1}")
    return word | 1 << PRESET_BIT, index


def write_requests(path, requests):
    lines = [request_word(request) for request in requests]
    if not lines:
        raise ValueError("no training requests")
    Path(path).write_text("".join(f"{word:08x} {index:x}\n" for word, index in lines))
    return len(lines)


def parse_training(lines, steps):
    """One dict a step from the printed lines of train_tb. A garbled, missing, extra or
    out-of-order line raises, as do selects other than the slice map of the printed
    Npre and Npost."""
    found = []
    for line in lines:
        match = STEP_LINE.fullmatch(line.strip())
        if not match:
            raise RuntimeError(f"unexpected line {line!r}")
        step = int(match[1])
        if step != len(found):
            raise RuntimeError(f"step {step} printed where step {len(found)} was due")
        npre, npost, nmain = int(match[2]), int(match[3]), int(match[4])
        if nmain != UNITS - npre - npost:
            raise RuntimeError(f"step {step}: Nmain {nmain} with Npre {npre} and Npost {npost}")
        sel = int(match[6], 2)
        if sel ^ int(match[7], 2) != 2 ** (3 * SLICES) - 1:
            raise RuntimeError(f"step {step}: selb is not the complement of sel")
        taps = taps_of(sel, f"step {step}")
        try:
            expected = gen_driver.slice_map(npre, npost)
        except ValueError as error:
            raise RuntimeError(f"step {step}: {error}") from error
        if taps != expected:
            raise RuntimeError(f"step {step}: taps {taps} for Npre {npre} and Npost {npost}, "
                               f"not the slice map {expected}")
        status = int(match[5], 2)
        found.append({"npre": npre, "npost": npost, "nmain": nmain,
                      "status": {tap: STATUS_NAMES[(status >> shift) & 3]
                                 for tap, shift in REQUEST_SHIFT.items()},
                      "taps": taps})
    if len(found) != steps:
        raise RuntimeError(f"{len(found)} steps printed, not {steps}")
    return found


def train(folder, requests):
    """Apply training requests through UPDATE in Icarus, one write a step, with train and
    driver enable set in CTRL once the sequence (every loop overridden) has ended.

    requests is a list of dicts. {"pre": code, "main": code, "post": code}, each code one
    of "hold", "increment", "decrement" or "reserved" and "hold" when left out, is one
    coefficient update. {"preset": index} writes index into CTRL.preset first, then an
    update with the preset bit, which loads that entry's Npre and Npost; tap codes given
    beside it go into the same write. Returns one dict a step: npre, npost, nmain, status
    ({"pre", "main", "post"} each "not_updated", "updated", "minimum" or "maximum") and
    taps (the 7 slice taps, slice 0 first).
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "requests.txt"
    steps = write_requests(path, requests)
    image = compile_bench(folder, "train_tb")
    return parse_training(simulate(image, [f"+requests={path}", f"+steps={steps}"]), steps)


def parse_pairs(lines):
    """{(Npre, Npost): taps} for every pair that formable() accepts, from taps_tb."""
    table = {}
    seen = set()
    for line in lines:
        match = PAIR_LINE.fullmatch(line.strip())
        if not match:
            raise RuntimeError(f"unexpected line {line!r}")
        pair = (int(match[1]), int(match[2]))
        if pair in seen or max(pair) >= PAIR_LIMIT:
            raise RuntimeError(f"pair {pair} printed twice or out of range")
        seen.add(pair)
        if match[3] == "1":
            table[pair] = taps_of(int(match[4], 2), f"pair {pair}")
    if len(seen) != PAIR_LIMIT ** 2:
        raise RuntimeError(f"{len(seen)} pairs printed, not {PAIR_LIMIT ** 2}")
    return table


def tap_table(folder):
    """formable() and tap_selects() of the generated header for every Npre and Npost, in Icarus."""
    image = compile_bench(folder, "taps_tb")
    return parse_pairs(simulate(image))
