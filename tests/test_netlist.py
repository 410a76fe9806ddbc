import re
import tomllib
from pathlib import Path

import pytest

from bench import clock_tb, kit, trim_dcc, tree_tb
from model import dcc

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
LANE_LEVELS = ["clocks", "taps", "ffe", "clock_ffe", "tree16", "tap_buffers", "driver", "lane"]
LEVELS = LANE_LEVELS + ["zcal"]
BENCH_PARTS = ["twinax", "rx_term"]
PASSIVE_LEAVES = ["pad_esd", "ref_div", "dcc_det"]
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+$")


def logical_lines(path):
    return kit.logical_lines(path)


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


@pytest.mark.parametrize("cell", kit.library_cells())
def test_leaf_holds_kit_devices_only(cell):
    path = SPICE / f"{cell}.spice"
    assert path.is_file(), f"no spice/{cell}.spice"
    found = subckts(path)
    assert list(found) == [cell], f"{path.name} must hold exactly the subckt {cell}"
    elements = found[cell]
    assert elements, f"{cell} is empty"
    if cell not in PASSIVE_LEAVES:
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
    known = set(kit.library_cells()) | set(LEVELS)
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
    assert set(kit.library_cells()) == used - set(LEVELS)


def test_lane_deck_has_no_behavioural_element(tmp_path):
    from bench import gen_driver, lane
    env = {"SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "header.spice",
           "SIGNOFF_NETLIST": "cells.spice"}
    text = lane.deck(env, [0] * 15, 60e-9, {"dcc": 64, "zpu": 28, "zpd": 28},
                     gen_driver.slice_map(1, 12), 4.5e-9, 2.5e-9)
    circuit = text.split(".control")[0]
    for line in circuit.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if not word or word.startswith(("*", ".", "+")):
            continue
        assert word[0] not in "abefghsw", f"behavioural or ideal element in the lane deck: {line}"
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    for level in LANE_LEVELS:
        assert f"{ROOT}/spice/{level}.spice" in includes


def test_lane_levels_come_from_the_netlists():
    assert kit.level_parts("lane")[0] == LANE_LEVELS
    assert set(kit.level_parts("lane")[1]) == set(kit.library_cells()) - {"cal_sel", "ref_div"}


def test_level_parts_fail_on_a_leaf_or_a_missing_level():
    with pytest.raises(RuntimeError):
        kit.level_parts("final_mux")
    with pytest.raises(RuntimeError):
        kit.level_parts("no_such_level")


def test_bench_parts_are_not_cells():
    assert not set(BENCH_PARTS) & set(kit.library_cells())


# cell lists of the benches

def test_lane_bench_holds_the_library_cells():
    config = tomllib.loads((ROOT / "signoff/lane.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["lane"]["cell"] == kit.library_cells()


def deck_includes(text):
    """Cells and levels of spice/ that a deck includes."""
    paths = [Path(line.split()[1]) for line in text.splitlines() if line.startswith(".include")]
    return [path.stem for path in paths if path.parent == SPICE]


BENCH_DECKS = {
    "clocks": lambda: clock_tb.deck("tt", 0.5, [(0, 64)], 10e-9)[0],
    "trims": lambda: trim_dcc.deck("tt", [63, 64])[0],
    "duty": lambda: dcc.duty_deck(dcc.models("tt")[0], 1.8, 0.5, [64], 10e-9, (0.9, 0.9)),
}


@pytest.mark.parametrize("includes", ["clocks", "trims", "duty",
                                      tree_tb.TREE_INCLUDES, tree_tb.RETIMER_INCLUDES])
def test_bench_includes_hold_every_leaf_of_their_levels(includes):
    if isinstance(includes, str):
        includes = deck_includes(BENCH_DECKS[includes]())
    cells = set(kit.library_cells())
    assert set(includes) <= cells | set(LEVELS), f"{includes}: not a cell or level of the lane"
    for level in set(includes) & set(LEVELS):
        used = {instance_model(words) for words in subckts(SPICE / f"{level}.spice")[level]
                if words[0].lower().startswith("x")}
        assert used <= set(includes), f"{level} uses {sorted(used - set(includes))}, not included"


def test_library_cells_fail_without_the_list(tmp_path):
    with pytest.raises(RuntimeError):
        kit.library_cells(tmp_path / "none.toml")
    path = tmp_path / "lane.toml"
    path.write_text('[library]\nschematic = "spice/{cell}.spice"\n')
    with pytest.raises(RuntimeError):
        kit.library_cells(path)


# corners

CORNER_TEXT = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
"""


def test_corners_known_answer(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(CORNER_TEXT)
    assert kit.load_corners(path) == {
        "tt": dict(process="tt", vdd=1.8, temp=25, res="nom", cap="nom"),
        "slow": dict(process="ss", vdd=1.62, temp=125, res="high", cap="high"),
    }


def test_kit_corners_come_from_the_limits():
    assert kit.CORNERS == kit.load_corners(ROOT / "signoff/lane.limits.toml")
    assert list(kit.CORNERS) == ["tt", "ss", "ff"]
    assert kit.CORNERS["tt"] == dict(process="tt", vdd=1.8, temp=25, res="nom", cap="nom")
    assert kit.CORNERS["ss"]["vdd"] == 1.71 and kit.CORNERS["ff"]["temp"] == -40
    text, corner = kit.header("ss")
    assert corner == kit.CORNERS["ss"]
    assert ".temp 105\n" in text and ".param vdd=1.71\n" in text
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text
    assert "res_typical__cap_typical.spice" in kit.header("tt")[0]


@pytest.mark.parametrize("key", ["name", "process", "vdd", "temp", "cap"])
def test_corners_fail_on_a_missing_key(tmp_path, key):
    lines = CORNER_TEXT.splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith(f"{key} = "))
    path = tmp_path / "limits.toml"
    path.write_text("\n".join(lines[:first] + lines[first + 1:]))
    with pytest.raises(RuntimeError):
        kit.load_corners(path)


def test_corners_fail_without_a_file_or_a_corner(tmp_path):
    with pytest.raises(RuntimeError):
        kit.load_corners(tmp_path / "none.toml")
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(RuntimeError):
        kit.load_corners(path)
    path.write_text(CORNER_TEXT + CORNER_TEXT)
    with pytest.raises(RuntimeError):
        kit.load_corners(path)


def transistors(cell, found=None):
    """Kit transistors of a block, through every level below it."""
    if found is None:
        found = {}
        for path in SPICE.glob("*.spice"):
            if path.stem not in BENCH_PARTS:
                found.update(subckts(path))
    count = 0
    for words in found[cell]:
        model = instance_model(words)
        if MOS.match(model):
            count += 1
        elif model in found:
            count += transistors(model, found)
    return count


def test_transistor_counts_of_the_readme():
    counts = {level: transistors(level) for level in ("tree16", "ffe", "clocks", "clock_ffe", "driver",
                                                      "lane", "zcal")}
    print(counts)
    assert counts == {"tree16": 624, "ffe": 120, "clocks": 440, "clock_ffe": 585, "driver": 692,
                      "lane": 1901, "zcal": 125}
