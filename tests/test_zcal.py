import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import kit, zcal_tb  # noqa: E402
from model import zcal  # noqa: E402

VDD = 1.8
RBENCH = 2000.0
CODES = zcal.CODES
BUILD = ROOT / "build" / "zcal" / "tests"

# unequal ladders, so that a swapped branch or index order shows
PULL_UP = 2610 / (1 + 0.010 * np.arange(CODES))
PULL_DOWN = 2500 / (1 + 0.011 * np.arange(CODES))


def divider(lower, upper, vdd=VDD):
    return vdd * lower / (lower + upper)


def synthetic(pull_up=PULL_UP, pull_down=PULL_DOWN, pu_fixed=32, pd_fixed=32, offset_mv=0.0,
              rbench=RBENCH):
    """The record that ideal resistors would give: both pull-up replicas equal to pull_up."""
    return zcal.Blocks(vdd=VDD, rbench=rbench,
                       zq=divider(rbench, pull_up), ref=np.full(CODES, VDD / 2),
                       node_pd=divider(pull_down, pull_up[pu_fixed]),
                       node_pu=divider(pull_down[pd_fixed], pull_up),
                       pu_fixed=pu_fixed, pd_fixed=pd_fixed, offset_mv=offset_mv)


def expected_pu(offset_mv=0.0, rzq=RBENCH):
    zq = VDD if math.isinf(rzq) else divider(rzq, PULL_UP) if rzq > 0 else np.zeros(CODES)
    return [int(v - VDD / 2 > offset_mv / 1000) for v in np.broadcast_to(zq, (CODES,))]


def expected_pd(offset_mv=0.0):
    return [int(divider(PULL_DOWN[j], PULL_UP[i]) - VDD / 2 > offset_mv / 1000)
            for i in range(CODES) for j in range(CODES)]


# equations

def test_resistances_come_back_from_the_dividers():
    blocks = synthetic()
    assert zcal.pull_up_ohms(blocks) == pytest.approx(PULL_UP, rel=1e-12)
    assert zcal.pull_down_ohms(blocks) == pytest.approx(PULL_DOWN, rel=1e-12)


@pytest.mark.parametrize("pu_fixed, pd_fixed", [(32, 32), (5, 60), (60, 5)])
def test_node_of_every_pair_from_two_sweeps(pu_fixed, pd_fixed):
    node = zcal.node_volts(synthetic(pu_fixed=pu_fixed, pd_fixed=pd_fixed))
    exact = divider(PULL_DOWN[np.newaxis, :], PULL_UP[:, np.newaxis])
    assert node.shape == (CODES, CODES)
    assert np.allclose(node, exact, rtol=1e-12, atol=0)
    # rows are pull-up codes: a stronger pull-up raises the node, a stronger pull-down lowers it
    assert node[40, 10] > node[10, 10] and node[10, 40] < node[10, 10]


def test_decisions_known_answer():
    pu, pd = zcal.decisions(synthetic())
    assert pu == expected_pu()
    assert pd == expected_pd()
    assert len(pu) == 64 and len(pd) == 4096
    # a higher pull-up code raises zq, so the top codes ask for a step down
    assert pu[0] == 0 and pu[-1] == 1
    # a higher pull-down code lowers the node, so the low codes ask for a step up
    assert pd[32 * 64 + 0] == 1 and pd[32 * 64 + 63] == 0
    crossing = pu.index(1)
    assert PULL_UP[crossing] < RBENCH < PULL_UP[crossing - 1]


def test_decisions_catch_a_swapped_index_or_node():
    pu, pd = zcal.decisions(synthetic())
    transposed = [pd[j * 64 + i] for i in range(CODES) for j in range(CODES)]
    assert transposed != pd
    blocks = synthetic()
    swapped = replace(blocks, zq=blocks.ref, ref=blocks.zq)
    assert zcal.decisions(swapped)[0] != pu


@pytest.mark.parametrize("offset_mv", [25.0, -25.0])
def test_offset_moves_the_crossing_its_own_way(offset_mv):
    pu, pd = zcal.decisions(synthetic(offset_mv=offset_mv))
    assert pu == expected_pu(offset_mv)
    assert pd == expected_pd(offset_mv)
    nominal = zcal.decisions(synthetic())[0].index(1)
    # a positive offset needs zq higher, so the first 1 comes at a higher code
    assert (pu.index(1) > nominal) == (offset_mv > 0)
    assert pu.index(1) != nominal


@pytest.mark.parametrize("rzq, value", [(math.inf, 1), (0.0, 0)])
def test_open_and_shorted_pad_give_constant_pull_up_curves(rzq, value):
    pu, pd = zcal.decisions(synthetic(), rzq=rzq)
    assert pu == [value] * CODES
    # the pull-down step weighs the internal node, which the pad does not reach
    assert pd == zcal.decisions(synthetic())[1]


def test_another_pad_resistor_moves_the_pull_up_crossing():
    pu, _ = zcal.decisions(synthetic(), rzq=2200.0)
    assert pu == expected_pu(rzq=2200.0)
    assert pu.index(1) < zcal.decisions(synthetic())[0].index(1)


@pytest.mark.parametrize("rzq", [-1.0, float("nan"), "open"])
def test_a_meaningless_pad_resistor_raises(rzq):
    with pytest.raises(ValueError):
        zcal.decisions(synthetic(), rzq=rzq)


def test_trim_figures_of_the_replica():
    trim = zcal.trim(synthetic())
    assert trim["pu"]["high"] == pytest.approx(PULL_UP[0] / 2000)
    assert trim["pu"]["low"] == pytest.approx(PULL_UP[-1] / 2000)
    assert trim["pd"]["high"] == pytest.approx(PULL_DOWN[0] / 2000)
    assert trim["pd"]["step"] == pytest.approx(100 * (1 - PULL_DOWN[1] / PULL_DOWN[0]))
    assert trim["pu"]["step"] == pytest.approx(100 * (1 - PULL_UP[1] / PULL_UP[0]))


def test_trim_figures_are_per_unit_against_the_bench_resistor():
    units = zcal.REPLICA_UNITS
    trim = zcal.trim(synthetic(pull_up=PULL_UP / units, pull_down=PULL_DOWN / units,
                               rbench=RBENCH / units))
    assert trim["pu"]["high"] == pytest.approx(PULL_UP[0] / 2000)
    assert trim["pd"]["low"] == pytest.approx(PULL_DOWN[-1] / 2000)
    assert trim["pu"]["nearest"] == pytest.approx(PULL_UP[trim["pu"]["code"]] / units)


def test_decisions_weigh_the_record_s_own_bench_resistor():
    units = zcal.REPLICA_UNITS
    scaled = synthetic(pull_up=PULL_UP / units, pull_down=PULL_DOWN / units, rbench=RBENCH / units)
    assert zcal.decisions(scaled) == zcal.decisions(synthetic())
    assert zcal.decisions(scaled, rzq=RBENCH)[0] == [1] * CODES


def garbled():
    blocks = synthetic()
    short = replace(blocks, zq=blocks.zq[:-1])
    missing = replace(blocks, node_pd=None)
    words = replace(blocks, ref=["x"] * CODES)
    nan = replace(blocks, node_pu=np.where(np.arange(CODES) == 7, np.nan, blocks.node_pu))
    above = replace(blocks, zq=blocks.zq + 1.0)
    disagree = replace(blocks, node_pu=blocks.node_pu + 0.01)
    return [short, missing, words, nan, above, disagree,
            replace(blocks, pu_fixed=64), replace(blocks, pd_fixed=2.5),
            replace(blocks, vdd=0.0), replace(blocks, rbench=math.inf),
            replace(blocks, offset_mv=float("nan"))]


@pytest.mark.parametrize("blocks", garbled())
def test_garbled_record_raises(blocks):
    with pytest.raises(ValueError):
        zcal.decisions(blocks)
    with pytest.raises(ValueError):
        zcal.trim(blocks)


# deck and log

def log_text(blocks, skip=None, garble=None):
    lines = []
    for prefix, values in (("zq", blocks.zq), ("ref", blocks.ref),
                           ("npd", blocks.node_pd), ("npu", blocks.node_pu)):
        for code, value in enumerate(values):
            name = f"{prefix}_{code}"
            if name == skip:
                continue
            lines.append(f"{name} = {'garbled' if name == garble else f'{value:.9e}'}")
    return "\n".join(lines) + "\n"


def test_log_reads_back_into_the_record():
    blocks = synthetic()
    read = zcal.read(log_text(blocks), VDD)
    assert np.allclose(read.zq, blocks.zq) and np.allclose(read.node_pu, blocks.node_pu)
    assert zcal.decisions(read) == zcal.decisions(blocks)


@pytest.mark.parametrize("damage", [dict(skip="npd_63"), dict(skip="zq_0"), dict(garble="ref_12")])
def test_log_with_a_missing_or_garbled_point_raises(damage):
    with pytest.raises(RuntimeError):
        zcal.read(log_text(synthetic(), **damage), VDD)


ENV = {"SIGNOFF_HEADER": "/tmp/header.spice", "SIGNOFF_NETLIST": "/tmp/cells.spice", "SIGNOFF_VDD": "1.8"}


def test_deck_holds_three_sweeps_on_the_zcal_level():
    text, vdd = zcal.deck(env=ENV)
    assert vdd == 1.8
    control = text.split(".control")[1]
    assert "set num_threads=1" in control
    assert len(re.findall(r"^op$", control, re.M)) == 3 * CODES
    for prefix in ("zq", "ref", "npd", "npu"):
        assert len(re.findall(rf"^print .*\b{prefix}_\d+\b", control, re.M)) == CODES
    circuit = text.split(".control")[0]
    assert f".include {ROOT}/spice/zcal.spice" in circuit
    assert "rzq zq 0 250.0" in circuit
    assert "pad_esd" not in circuit
    # zsel goes high before the node sweeps, and the first sweep weighs zq
    assert control.index("alter vzsel dc = 1.8") < control.index("npd_0")
    assert "vzsel zsel 0 0" in circuit


def test_code_lines_are_active_low_for_pull_up_and_high_for_pull_down():
    assert zcal.code_alters(1.8, zpu=5) == [
        "alter vzpub0 dc = 0.0", "alter vzpub1 dc = 1.8", "alter vzpub2 dc = 0.0",
        "alter vzpub3 dc = 1.8", "alter vzpub4 dc = 1.8", "alter vzpub5 dc = 1.8"]
    assert zcal.code_alters(1.8, zpd=5) == [
        "alter vzpd0 dc = 1.8", "alter vzpd1 dc = 0.0", "alter vzpd2 dc = 1.8",
        "alter vzpd3 dc = 0.0", "alter vzpd4 dc = 0.0", "alter vzpd5 dc = 0.0"]


def test_deck_needs_a_corner_or_an_environment():
    with pytest.raises(ValueError):
        zcal.deck()


# netlists

def elements(path, name):
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
        elif line.startswith(".subckt"):
            assert line.split()[1] == name
            inside = True
        elif line.startswith(".ends"):
            inside = False
        else:
            assert inside, f"{path.name}: {line} outside the subckt"
            lines.append(line)
    return [line.split() for line in lines]


def test_cal_sel_holds_sized_kit_devices_with_reasons():
    path = ROOT / "spice" / "cal_sel.spice"
    devices = {words[0]: words for words in elements(path, "cal_sel")}
    assert sorted(devices) == ["xna", "xnb", "xpa", "xpb", "xr"]
    for name, words in devices.items():
        model = [w for w in words if "=" not in w][-1]
        params = {w.split("=")[0] for w in words if "=" in w}
        if name == "xr":
            assert model == "sky130_fd_pr__res_high_po" and {"w", "l"} <= params
        else:
            assert re.fullmatch(r"sky130_fd_pr__(nfet_01v8_lvt|pfet_01v8)", model)
            assert {"w", "l", "ad", "as", "pd", "ps"} <= params
    # both selections meet one impedance
    for first, second in (("xna", "xnb"), ("xpa", "xpb")):
        assert devices[first][5:] == devices[second][5:]
    sized = [line for line in path.read_text().splitlines() if line.startswith("x")]
    assert all(" $ " in line for line in sized)


def test_every_replica_has_the_units_that_the_bench_resistor_assumes():
    replicas = [words for words in elements(ROOT / "spice" / "zcal.spice", "zcal")
                if "slice_sst" in words]
    assert len(replicas) == 3
    for words in replicas:
        assert f"n={zcal.REPLICA_UNITS}" in words
    assert zcal.RBENCH * zcal.REPLICA_UNITS == pytest.approx(2000.0)


def test_zcal_level_holds_blocks_and_wire_loads_only():
    known = {"slice_sst", "cal_sel", "ref_div", "cmp"}
    used = set()
    for words in elements(ROOT / "spice" / "zcal.spice", "zcal"):
        if words[0].startswith("x"):
            used.add([w for w in words[1:] if "=" not in w][-1])
        else:
            assert words[0].startswith("cw_"), f"{words[0]} is neither a block nor a wire load"
    assert used == known


def test_cal_sel_passes_the_selected_input():
    header, c = kit.header("tt")
    vdd = c["vdd"]
    lines = ["* cal_sel select", header, f".include {ROOT}/spice/cal_sel.spice",
             f"vdd vdd 0 {vdd}", "vss vss 0 0", "va a 0 0.7", "vb b 0 1.1",
             "vs s 0 0", f"vsb sb 0 {vdd}", "xsel a b s sb y vdd vss cal_sel",
             ".control", "set num_threads=1", "op", "let low = v(y)", "print low",
             f"alter vs dc = {vdd}", "alter vsb dc = 0", "op", "let high = v(y)", "print high",
             ".endc", ".end"]
    found = kit.figures(kit.run("\n".join(lines) + "\n", BUILD / "select", "sel"))
    assert found["low"] == pytest.approx(0.7, abs=1e-4)
    assert found["high"] == pytest.approx(1.1, abs=1e-4)


# bench

def test_status_failures_in_both_loops():
    done = dict(zpu_done=1, zpu_timeout=0, zpd_done=1, zpd_timeout=0)
    assert zcal_tb.status_failures(done) == []
    assert zcal_tb.status_failures({**done, "zpu_timeout": 1}) == ["zpu search timed out"]
    assert zcal_tb.status_failures({**done, "zpd_timeout": 1}) == ["zpd search timed out"]
    assert zcal_tb.status_failures({**done, "zpd_done": 0}) == ["zpd search did not end done"]
    with pytest.raises(RuntimeError):
        zcal_tb.status_failures({"zpu_done": 1, "zpu_timeout": 0})


def test_kit_environment_stands_in_for_signoff(tmp_path):
    env = zcal_tb.kit_environment("ss", 3, tmp_path)
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    assert ".param MC_MM_SWITCH=1" in header and ".option seed=3" in header
    assert env["SIGNOFF_VDD"] == "1.71" and env["SIGNOFF_SEED"] == "3"
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    for cell in zcal_tb.CELLS:
        assert f".subckt {cell} " in netlist


@pytest.mark.long
def test_node_sweeps_predict_direct_operating_points():
    blocks = zcal.measure(BUILD / "pairs_tt", corner="tt", offset_mv=0.0)
    text, vdd = zcal.deck(corner="tt")
    pairs = [(28, 0), (28, 28), (28, 63), (0, 63), (63, 0), (10, 50)]
    control = [".control", "set num_threads=1", f"alter vzsel dc = {vdd}", "alter vzselb dc = 0"]
    for i, j in pairs:
        control += zcal.code_alters(vdd, zpu=i, zpd=j)
        control += ["op", f"let pair_{i}_{j} = v(xzcal.zint)", f"print pair_{i}_{j}"]
    text = text.split(".control")[0] + "\n".join(control + [".endc", ".end"]) + "\n"
    found = kit.figures(kit.run(text, BUILD / "pairs_tt" / "pairs", "pairs"))
    node = zcal.node_volts(blocks)
    for i, j in pairs:
        assert node[i, j] == pytest.approx(found[f"pair_{i}_{j}"], abs=1e-3)


@pytest.mark.long
def test_bench_at_tt_finds_the_replica_codes():
    folder = BUILD / "bench_tt"
    env = zcal_tb.kit_environment("tt", None, folder)
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "zcal_tb.py")], cwd=ROOT,
                            env={**os.environ, **env}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = kit.figures(result.stdout)
    for name in ("zout_pu_ohm", "zout_pd_ohm", "zpu_code", "zpd_code", "cmp_offset_mv",
                 "replica_pu_low", "replica_pu_high", "replica_pu_step_pct",
                 "replica_pd_low", "replica_pd_high", "replica_pd_step_pct"):
        assert name in figures, f"no {name} printed"
    # the search stops where the decision flips, within a code of the replica's nearest
    trim = zcal.trim(zcal.read((folder / "blocks" / "replica" / "zcal.log").read_text(), 1.8))
    assert abs(figures["zpu_code"] - trim["pu"]["code"]) <= 1
    assert abs(figures["zpd_code"] - trim["pd"]["code"]) <= 2
