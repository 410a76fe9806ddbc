"""Corner headers and ngspice runs for the project's own benches."""

import contextlib
import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

from bench.child import exit_cause

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lane.toml"
LIMITS = ROOT / "signoff" / "lane.limits.toml"


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no file {path}")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def load_corners(path=LIMITS):
    """Corners of a limits file by name. A corner without res and cap is nominal."""
    entries = read_toml(path).get("corner")
    if not entries:
        raise RuntimeError(f"{path}: no [[corner]] entries")
    corners = {}
    for entry in entries:
        name = entry.get("name")
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise RuntimeError(f"{path}: corner {name or '?'} has no {key}")
        if name in corners:
            raise RuntimeError(f"{path}: corner {name} is given twice")
        if ("res" in entry) != ("cap" in entry):
            raise RuntimeError(f"{path}: corner {name} sets only one of res and cap")
        corners[name] = dict(process=entry["process"], vdd=entry["vdd"], temp=entry["temp"],
                             res=entry.get("res", "nom"), cap=entry.get("cap", "nom"))
    return corners


def library_cells(path=CONFIG):
    """Leaf cells of the lane, from the [library] cells of the sign-off configuration."""
    cells = read_toml(path).get("library", {}).get("cells")
    if not cells:
        raise RuntimeError(f"{path}: no [library] cells")
    return list(cells)


def logical_lines(path):
    """Lines of a netlist file with comments dropped and continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no netlist {path}")
    logical = []
    for raw in path.read_text().splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    return logical


def instances(path):
    """Subcircuit names that the x lines of a netlist file instance, in order."""
    names = []
    for line in logical_lines(path):
        words = line.split()
        if words[0][0].lower() == "x":
            model = [w for w in words[1:] if "=" not in w][-1]
            if model not in names:
                names.append(model)
    return names


def level_parts(level, cells=None):
    """Levels of spice/ below and including a level, each after the levels it uses, and the
    leaf cells that they use; a leaf is a cell of the sign-off configuration's library."""
    cells = set(library_cells() if cells is None else cells)
    levels, leaves = [], []

    def visit(name, trail):
        if name in trail:
            raise RuntimeError(f"spice/{name}.spice instances itself through {' '.join(trail)}")
        for model in instances(ROOT / "spice" / f"{name}.spice"):
            if model in cells:
                if model not in leaves:
                    leaves.append(model)
            elif model.startswith("sky130_"):
                raise RuntimeError(f"spice/{name}.spice is a level with a kit device in it")
            elif model not in levels:
                visit(model, trail + [name])
        levels.append(name)

    if level in cells:
        raise RuntimeError(f"{level} is a leaf cell, not a level")
    visit(level, [])
    return levels, leaves


def level_includes(*levels):
    """.include lines of the levels named and every level below them, lowest first."""
    ordered = []
    for level in levels:
        for name in level_parts(level)[0]:
            if name not in ordered:
                ordered.append(name)
    return [f".include {ROOT}/spice/{name}.spice" for name in ordered]


CORNERS = load_corners()

# crossings inside the specification's ranges (1.71 to 1.89 V, -40 to 105 C) that the
# locked corners do not reach: slow and cold, fast and hot at either supply, the
# passives moving against the transistors, and the kit's skewed processes, where a
# ratioed stage (a keeper against its driver, a latch's write) sees the n/p ratio move
CROSSINGS = {
    "ss_cold": dict(process="ss", vdd=1.71, temp=-40, res="high", cap="high"),
    "ff_hot_low": dict(process="ff", vdd=1.71, temp=105, res="low", cap="low"),
    "ff_hot": dict(process="ff", vdd=1.89, temp=105, res="low", cap="low"),
    "ss_passives_low": dict(process="ss", vdd=1.71, temp=105, res="low", cap="low"),
    "ff_passives_high": dict(process="ff", vdd=1.89, temp=-40, res="high", cap="high"),
    "sf": dict(process="sf", vdd=1.8, temp=25, res="nom", cap="nom"),
    "fs": dict(process="fs", vdd=1.8, temp=25, res="nom", cap="nom"),
}


def corner_settings(corner):
    """Process, supply, temperature, res and cap of a locked corner or a crossing."""
    if corner in CORNERS:
        return dict(CORNERS[corner])
    if corner in CROSSINGS:
        return dict(CROSSINGS[corner])
    raise KeyError(f"no corner or crossing named {corner!r}")

# devices that carry almost no current against a large conductance (the xhigh_po
# leg clamps, the pad diodes, the channel's branches) fail the current test at
# the default abstol of 1 pA, and each failed time point costs about 100 Newton
# iterations; node voltages still converge to reltol and vntol. bypass skips the
# model of a device whose terminals have not moved, which most of the lane's are
TRAN_OPTIONS = ".options klu method=gear abstol=1e-6 bypass=1"

MODEL_FILES = ["models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors"]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    base = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not base.is_dir():
        raise RuntimeError(f"no sky130A model folder at {base}")
    return base


def header(corner, process=None, vdd=None, temp=None, seed=None):
    """Model includes for one corner, as the continuous models are loaded by signoff.
    A seed (1 or more) switches mismatch on and draws that sample."""
    c = corner_settings(corner)
    if process:
        c["process"] = process
    if vdd is not None:
        c["vdd"] = vdd
    if temp is not None:
        c["temp"] = temp
    base = pdk_root()
    cont = base / "continuous"
    rescap = ("res_typical__cap_typical" if c["res"] == "nom"
              else f"res_{c['res']}__cap_{c['cap']}")
    lines = [f"* {corner}",
             f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             f".include {cont}/parameters_fet_{c['process']}.spice",
             f".include {cont}/parameters_res_{c['res']}.spice",
             f".include {cont}/parameters_cap_{c['cap']}.spice"]
    lines += [f".include {cont}/{m}.spice" for m in MODEL_FILES]
    lines += [f".include {base}/corners/{c['process']}.spice",
              f".include {base}/corners/{c['process']}/specialized_cells.spice",
              f".include {base}/rescap/{rescap}.spice",
              f".include {base}/rescap/{rescap}__lin.spice",
              f".option seed={seed or 1}",
              f".temp {c['temp']}",
              f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n", c


def model_lines(cells, corner=None, env=None, seed=None):
    """Model and cell lines with the supply: the signoff run's header and netlist, or the
    kit at a corner and sample with the leaf cells named."""
    if env is not None:
        return ([f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"],
                float(env["SIGNOFF_VDD"]))
    if corner is None:
        raise ValueError("give a corner or a signoff environment")
    text, c = header(corner, seed=seed)
    return [text] + [f".include {ROOT}/spice/{cell}.spice" for cell in cells], c["vdd"]


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


def figures(text):
    """Every 'name = number' line of an ngspice log."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


RUSAGE = {"time_points": "Transient timepoints", "accepted": "Accepted timepoints",
          "rejected": "Rejected timepoints", "iterations": "Transient iterations",
          "analysis_s": "Total analysis time (seconds)"}


def transient_profile(text):
    """Time points, Newton iterations and analysis time of a run that ended with 'rusage all'."""
    out = {}
    for key, label in RUSAGE.items():
        found = re.findall(rf"^{re.escape(label)}\s*=\s*([0-9.eE+-]+)\s*$", text, re.M)
        if len(found) != 1:
            raise RuntimeError(f"the log holds {len(found)} lines '{label} = number', not one")
        out[key] = float(found[0])
    return out


def spiceinit(folder):
    """Put the kit's ngspice init in a run folder.

    Without its compatibility mode ngspice copies every binned model for each
    transistor instance, and a lane of 5,000 transistors takes over ten minutes
    to parse.
    """
    source = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not source.is_file():
        raise RuntimeError(f"no kit ngspice init at {source}")
    text = source.read_text().rstrip("\n") + "\n"
    (Path(folder) / ".spiceinit").write_text(text + "set strict_errorhandling\n")


# ngspice stops a failing transient with these lines and still exits 0
ABORTED = re.compile(r"(Timestep too small|simulation\(s\) aborted)", re.I)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)
TRAN_LINE = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.I)
OTHER_ANALYSIS = re.compile(r"^\s*\.?(op|ac|dc|noise|tf|pz|sens)\b", re.I)
WRDATA_LINE = re.compile(r"^\s*wrdata\s+(\S+)", re.I)


def spice_value(text):
    """A SPICE number with its scale suffix (1.5p, 2meg, 78.4n, 3e-9)."""
    found = SPICE_NUMBER.match(text.strip())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = SUFFIXES[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def transient_files(deck_text):
    """Each wrdata file that a deck writes after a transient, with that transient's stop time."""
    stop, files = None, []
    for line in deck_text.splitlines():
        tran = TRAN_LINE.match(line)
        if tran:
            stop = spice_value(tran.group(2))
        elif OTHER_ANALYSIS.match(line):
            stop = None
        else:
            written = WRDATA_LINE.match(line)
            if written and stop is not None:
                files.append((written.group(1), stop))
    return files


def check_transient_files(folder, deck_text):
    """Fail when a wrdata file of a transient is missing, empty or ends before the stop time,
    as a run cut short by a failed time step leaves it."""
    for name, stop in transient_files(deck_text):
        path = Path(folder) / name
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()] \
            if path.is_file() else []
        if not rows:
            raise RuntimeError(f"{path}: no data written")
        try:
            last = float(rows[-1][0])
        except ValueError:
            raise RuntimeError(f"{path}: last line is not numeric") from None
        if last < stop * (1 - 1e-6):
            raise RuntimeError(f"{path}: data ends at {last:.6g} s, before the stop time "
                               f"{stop:.6g} s, so the transient stopped early")


_used = threading.local()
_slots = None


def limit_runs(count):
    """Hold this process to count ngspice runs at once; a run beyond them waits in its
    thread for a free slot."""
    global _slots
    if count < 1:
        raise ValueError(f"{count} ngspice runs at once")
    _slots = threading.BoundedSemaphore(count)


def thread_cpu():
    """User CPU seconds of every ngspice run that this thread has made through run()."""
    return getattr(_used, "cpu", 0.0)


def counted_run(deck_text, folder, name="deck"):
    """run(), and the run's log with its CPU seconds; safe in a worker thread."""
    before = thread_cpu()
    log = run(deck_text, folder, name)
    return log, thread_cpu() - before


def run(deck_text, folder, name="deck"):
    """Run one deck in batch mode in its own folder, one thread; return the log text.

    No wall-clock limit is set here: a sign-off bench is held to its own minutes,
    and every deck's length is fixed by its simulated time. Each run's CPU is counted
    against the thread that made it, since a bench may run two decks side by side.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.spice"
    deck.write_text(deck_text)
    log_path = folder / f"{name}.log"
    with _slots or contextlib.nullcontext(), open(log_path, "w") as log_file:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file,
                                stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    _used.cpu = thread_cpu() + usage.ru_utime
    # each run's CPU beside its log, so that a bench's time can be traced to its runs
    (folder / f"{name}.cpu_s").write_text(f"{usage.ru_utime:.2f}\n")
    log = log_path.read_text()
    if proc.returncode != 0:
        raise RuntimeError(f"{exit_cause('ngspice', proc.returncode)} on {deck}: see {log_path}")
    if re.search(r"^\s*(Error|ERROR)\b", log, re.M):
        raise RuntimeError(f"ngspice failed on {deck}: see {log_path}")
    aborted = ABORTED.search(log)
    if aborted:
        raise RuntimeError(f"ngspice stopped on {deck} ({aborted.group(0)}): see {log_path}")
    check_transient_files(folder, deck_text)
    return log
