"""Corner headers and ngspice runs for the project's own benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=25, res="nom", cap="nom"),
    "ss": dict(process="ss", vdd=1.71, temp=105, res="high", cap="high"),
    "ff": dict(process="ff", vdd=1.89, temp=-40, res="low", cap="low"),
}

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


def header(corner, process=None, vdd=None, temp=None):
    """Model includes for one corner, as the continuous models are loaded by signoff."""
    c = dict(CORNERS[corner])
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
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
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
              ".option seed=1",
              f".temp {c['temp']}",
              f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n", c


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


def figures(text):
    """Every 'name = number' line of an ngspice log."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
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
    (Path(folder) / ".spiceinit").write_text(source.read_text())


def run(deck_text, folder, name="deck", timeout=3600):
    """Run one deck in batch mode in its own folder, one thread; return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.spice"
    deck.write_text(deck_text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        try:
            proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file,
                                  stderr=subprocess.STDOUT, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"ngspice did not finish {deck} in {timeout} s; "
                               f"its progress is in {log_path}") from None
    log = log_path.read_text()
    if proc.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", log, re.M):
        raise RuntimeError(f"ngspice failed on {deck}: see {folder / (name + '.log')}")
    return log
