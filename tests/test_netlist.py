import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
LEVELS = ["tree16", "ffe", "driver", "clocks", "lane"]
BENCH_PARTS = ["twinax", "rx_term"]
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+$")


def library_cells():
    config = tomllib.loads((ROOT / "signoff/lane.toml").read_text())
    return config["library"]["cells"]


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckts(path):
    """Map each subckt in a file to its element lines."""
    found, current = {}, None
    for line in logical_lines(path):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1]
            found[current] = []
        elif key == ".ends":
            current = None
        elif current is not None:
            found[current].append(words)
        elif not key.startswith("."):
            raise AssertionError(f"{path.name}: element outside a subckt: {line}")
    return found


def instance_model(words):
    names = [w for w in words[1:] if "=" not in w]
    return names[-1]


@pytest.mark.parametrize("cell", library_cells())
def test_leaf_holds_kit_devices_only(cell):
    path = SPICE / f"{cell}.spice"
    assert path.is_file(), f"no spice/{cell}.spice"
    found = subckts(path)
    assert list(found) == [cell], f"{path.name} must hold exactly the subckt {cell}"
    elements = found[cell]
    assert elements, f"{cell} is empty"
    if cell != "pad_esd":
        assert any(MOS.match(instance_model(w)) for w in elements), f"{cell} holds no transistor"
    for words in elements:
        assert words[0][0].lower() == "x", f"{cell}: {words[0]} is not a kit device instance"
        model = instance_model(words)
        assert KIT_DEVICE.match(model), f"{cell}: {words[0]} instantiates {model}, not a kit device"
        if MOS.match(model):
            params = {w.split("=")[0].lower() for w in words if "=" in w}
            assert {"w", "l", "ad", "as", "pd", "ps"} <= params, \
                f"{cell}: {words[0]} lacks a size or junction area"


@pytest.mark.parametrize("level", LEVELS)
def test_levels_hold_instances_and_wire_loads_only(level):
    path = SPICE / f"{level}.spice"
    assert path.is_file(), f"no spice/{level}.spice"
    found = subckts(path)
    assert list(found) == [level]
    known = set(library_cells()) | set(LEVELS)
    for words in found[level]:
        name = words[0].lower()
        if name.startswith("x"):
            assert instance_model(words) in known, f"{level}: {words[0]} is no block of the lane"
        else:
            assert name.startswith("cw_"), f"{level}: {words[0]} is neither a block nor a cw_* wire load"


def test_every_library_cell_is_used():
    used = set()
    for level in LEVELS:
        for words in subckts(SPICE / f"{level}.spice")[level]:
            if words[0].lower().startswith("x"):
                used.add(instance_model(words))
    assert set(library_cells()) == used - set(LEVELS)


def test_lane_deck_has_no_behavioural_element(tmp_path):
    from bench import lane
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "header.spice",
           "SIGNOFF_NETLIST": "cells.spice"}
    text = lane.deck(env, [0] * 15, 60e-9)
    circuit = text.split(".control")[0]
    for line in circuit.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if not word or word.startswith(("*", ".", "+")):
            continue
        assert word[0] not in "abefghsw", f"behavioural or ideal element in the lane deck: {line}"
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    for level in LEVELS:
        assert f"{ROOT}/spice/{level}.spice" in includes


def test_bench_parts_are_not_cells():
    assert not set(BENCH_PARTS) & set(library_cells())
