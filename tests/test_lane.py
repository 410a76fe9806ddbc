import sys
from pathlib import Path

import numpy as np
import pytest

from bench import crossings, driver_tb, gen_driver, kit, lane, link_tb, prbs, sources

PROFILE = """Total analysis time (seconds) = 365.8
Transient timepoints = 4589
Accepted timepoints = 4476
Rejected timepoints = 113
Transient iterations = 24906
"""


def test_profile_known_answer():
    p = kit.transient_profile(PROFILE)
    assert p == {"time_points": 4589, "accepted": 4476, "rejected": 113,
                 "iterations": 24906, "analysis_s": 365.8}


@pytest.mark.parametrize("text", [PROFILE.replace("Rejected timepoints = 113\n", ""),
                                  PROFILE + "Transient iterations = 5\n",
                                  PROFILE.replace("24906", "many")])
def test_profile_refuses_a_missing_doubled_or_garbled_line(text):
    with pytest.raises(RuntimeError):
        kit.transient_profile(text)


def test_code_levels_polarity():
    levels = gen_driver.code_levels(0b000001, 0b100000, 1.8)
    assert set(levels) == set(gen_driver.code_lines())
    assert levels["zpub0"] == 0.0 and levels["zpub1"] == 1.8
    assert levels["zpd5"] == 1.8 and levels["zpd0"] == 0.0


def test_static_lines_select_one_tap_a_slice():
    taps = gen_driver.slice_map(1, 12)
    rails = link_tb.static_lines(taps, 28, 28)
    assert set(gen_driver.select_lines() + gen_driver.code_lines()) <= set(rails)
    for s, tap in enumerate(taps):
        high = [b for b in range(3) if rails[f"sel{s}_{b}"] == "vdrv"]
        assert high == [driver_tb.TAPS.index(tap)]
        assert all(rails[f"selb{s}_{b}"] != rails[f"sel{s}_{b}"] for b in range(3))
    assert driver_tb.tap_weights(taps) == {"pre": 1, "main": 27, "post": 12}
    # code 28: legs 2, 3 and 4 on; pull-up lines active low
    assert [rails[f"zpub{k}"] for k in range(6)] == ["vdrv", "vdrv", "vss", "vss", "vss", "vdrv"]
    assert [rails[f"zpd{k}"] for k in range(6)] == ["vss", "vss", "vdrv", "vdrv", "vdrv", "vss"]


def test_first_data_counts_back_from_the_window():
    time = np.arange(0, 30e-9, 2e-12)
    diff = np.where(time < 14e-9, -0.3, 0.2)
    assert lane.first_data_ui(time, diff, 25.2e-9) == pytest.approx(28.0, abs=0.01)
    late = np.where(time < 20e-9, -0.3, -0.2)
    assert lane.first_data_ui(time, late, 25.2e-9) == pytest.approx(13.0, abs=0.01)
    with pytest.raises(ValueError):
        lane.first_data_ui(time, np.full(time.size, -0.3), 25.2e-9)


# one netlist: the lane, the model's block runs and their wire estimates

ENV = {"SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
CODES = {"dcc": 64, "zpu": 28, "zpd": 28}
EDGE = 4.5116e-9
ARRIVAL = 2.5e-9


def circuit_lines(text):
    return [line for line in text.split(".control")[0].splitlines() if line.strip()]


def model_decks():
    lines = [".include header.spice", ".include cells.spice"]
    taps = gen_driver.slice_map(1, 12)
    return {"zero": link_tb.step_deck(lines, 1.8, None, taps, 28, 28),
            "step": link_tb.step_deck(lines, 1.8, "main", taps, 28, 28, [".ic v(txp)=0.9"]),
            "timing": link_tb.timing_deck(lines, 1.8, 64, EDGE, ARRIVAL)}


@pytest.mark.parametrize("name", ["zero", "step", "timing"])
def test_model_block_runs_keep_no_wire_of_their_own(name):
    text = model_decks()[name]
    for line in circuit_lines(text):
        word = line.split()[0].lower()
        assert not word.startswith("c"), f"{name} deck keeps a capacitor of its own: {line}"
        assert word[0] not in "abefghsw", f"behavioural or ideal element in the {name} deck: {line}"
        if word.startswith("x"):
            model = [w for w in line.split() if "=" not in w][-1]
            # the far-end pads belong to the bench's receiver, as in the lane deck
            if model == "pad_esd":
                assert line.split()[1] in ("rxp", "rxn"), line
                continue
            assert model not in kit.library_cells(), f"{name} deck instances a leaf directly: {line}"


def test_model_block_runs_include_the_lane_levels():
    decks = model_decks()
    includes = {name: [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
                for name, text in decks.items()}
    for level in ("taps", "tap_buffers", "driver"):
        assert f"{kit.ROOT}/spice/{level}.spice" in includes["step"]
    for level in ("clocks", "taps", "ffe", "clock_ffe", "tree16", "tap_buffers"):
        assert f"{kit.ROOT}/spice/{level}.spice" in includes["timing"]
    assert "v(xcore.clk)" in decks["timing"].split(".control")[1]


def test_lane_deck_saves_the_final_mux_clock_pins():
    text = lane.deck(ENV, [0] * 15, 60e-9, CODES, gen_driver.slice_map(1, 12), EDGE, ARRIVAL)
    control = text.split(".control")[1]
    for node in lane.CLOCK_PINS.values():
        assert f"v({node})" in control
    # the lane instances clock_ffe as xcore, whose clk net feeds the final muxes
    assert any(line.startswith("xlane ") for line in text.splitlines())
    core = [line for line in (kit.ROOT / "spice/lane.spice").read_text().splitlines()
            if line.startswith("xcore ")]
    assert core and (kit.ROOT / "spice/lane.spice").read_text().count("clock_ffe") == 1
    ffe = (kit.ROOT / "spice/clock_ffe.spice").read_text()
    assert "xffe even odd clk clkb pre main post" in ffe and "xdet clk clkb" in ffe


def test_lane_and_timing_decks_place_the_words_at_the_edge():
    words = [0x1234, 0xFFFF, 0x0000, 0xA5A5]
    expected = "\n".join(sources.word_lines(1.8, words, EDGE, ARRIVAL))
    assert expected in lane.deck(ENV, words, 60e-9, CODES, gen_driver.slice_map(1, 12), EDGE, ARRIVAL)
    timing_words = prbs.words16(prbs.prbs7(16 * link_tb.TIMING_WORDS, link_tb.TIMING_SEED))
    timing = model_decks()["timing"]
    assert "\n".join(sources.word_lines(1.8, timing_words, EDGE, ARRIVAL)) in timing
    assert "\n".join(sources.word_lines(1.8, timing_words, EDGE, 0.3e-9)) not in timing


def test_lane_deck_writes_ck156_and_the_measured_word_lines():
    text = lane.deck(ENV, [0] * 15, 60e-9, CODES, gen_driver.slice_map(1, 12), EDGE, ARRIVAL)
    control = text.split(".control")[1]
    assert lane.WORD_PROBES == ["ck156", "d0", "d8"]
    save = next(line for line in control.splitlines() if line.startswith("save "))
    assert all(f"v({node})" in save.split() for node in lane.WORD_PROBES)
    assert "wrdata words.txt v(ck156) v(d0) v(d8)" in control
    # the lane's ck156 pin is the deck's ck156 net
    assert any(line.startswith("+ txp txn ck156 ck78 ") for line in text.splitlines())


def edge_classes(seed, bits):
    """Edges of a serial stream from zeros before it, by slot parity, direction and
    whether the bit two slots before equals the new one."""
    stream = [0, 0] + prbs.prbs7(bits, seed)
    found = {}
    for j in range(2, len(stream)):
        if stream[j] != stream[j - 1]:
            key = ((j - 2) % 2, stream[j], stream[j - 2] == stream[j])
            found[key] = found.get(key, 0) + 1
    return found


def test_timing_words_show_every_edge_class_twice_before_the_stop():
    # within its first 32 bits the timing run's stream shows each of the eight classes
    # twice; from the lane's own start it shows four of them
    found = edge_classes(link_tb.TIMING_SEED, 32)
    assert len(found) == 8 and min(found.values()) >= 2
    assert len(edge_classes(link_tb.PRBS_SEED, 32)) == 4
    # bit j reaches a tap line about (j + 4) UI after the first data edge near 9.5 ns at
    # tt, so the 32 bits land inside the window before the run stops
    assert link_tb.TIMING_WINDOWS == ((10e-9, link_tb.TIMING_STOP),)
    assert 9.5e-9 + 36 * link_tb.UI <= link_tb.TIMING_STOP
    assert 16 * link_tb.TIMING_WORDS >= 32


def test_only_the_lane_deck_relaxes_the_node_tolerance():
    text = lane.deck(ENV, [0] * 15, 60e-9, CODES, gen_driver.slice_map(1, 12), EDGE, ARRIVAL)
    assert kit.TRAN_OPTIONS + " vntol=1e-5" in text.splitlines()
    assert "vntol" not in kit.TRAN_OPTIONS
    for name, deck in model_decks().items():
        assert "vntol" not in deck, name


# the lane bench at a crossing, and the conditions record

def test_kit_environment_at_a_crossing(tmp_path):
    env = lane.kit_environment("ff_hot", tmp_path / "bench")
    header = (tmp_path / "bench" / "header.spice").read_text()
    assert env["SIGNOFF_PROCESS"] == "ff" and float(env["SIGNOFF_VDD"]) == 1.89
    assert env["SIGNOFF_TEMP"] == "105" and env["SIGNOFF_CORNER"] == "ff_hot"
    assert ".temp 105" in header and "parameters_fet_ff.spice" in header
    assert "res_low__cap_low.spice" in header
    cells = (tmp_path / "bench" / "cells.spice").read_text()
    for cell in kit.library_cells():
        assert f".subckt {cell} " in cells.lower(), cell
    sf = lane.kit_environment("sf", tmp_path / "sf")
    assert sf["SIGNOFF_PROCESS"] == "sf" and float(sf["SIGNOFF_VDD"]) == 1.8
    with pytest.raises(KeyError):
        lane.kit_environment("nokit", tmp_path / "nokit")


def test_condition_rows_read_the_model_rows_from_the_lane_bench():
    rows = {row["name"]: row for row in lane.condition_rows()}
    assert rows["model_eye_height"]["figure"] == "lane.model_eye_height_mv"
    assert rows["model_eye_width"]["figure"] == "lane.model_eye_width_ui"
    assert rows["eye_height"]["figure"] == "lane.eye_height_mv"
    assert rows["zout_pu"]["figure"] == "zcal.zout_pu_ohm"


LANE_FIGURES = {"prbs_errors": 0, "prbs_bits": 129, "eye_height_mv": 330.0, "eye_width_ui": 0.8,
                "duty_pct": 49.7, "model_height_error_pct": 1.0, "model_width_error_pct": 2.0,
                "model_eye_height_mv": 331.0, "model_eye_width_ui": 0.79, "ber_decades": 150.0}


def fake_bench(figures, status=0):
    printed = "".join(f"print('{name} = {value}')\n" for name, value in figures.items())
    return [sys.executable, "-c", printed + f"import sys\nsys.exit({status})\n"]


def run_conditions(tmp_path, monkeypatch, commands):
    def job(name, build):
        return crossings.Job(name, "lane", "lane", Path(build) / name, commands[name])

    monkeypatch.setattr(lane, "condition_job", job)
    record = tmp_path / "conditions.txt"
    status = lane.conditions(list(commands), record, tmp_path / "build")
    return status, record.read_text()


def test_conditions_record_every_figure_and_pass(tmp_path, monkeypatch):
    commands = {"ff_hot": fake_bench(LANE_FIGURES), "sf": fake_bench(LANE_FIGURES)}
    status, text = run_conditions(tmp_path, monkeypatch, commands)
    assert status == 0
    assert text.startswith("Generated by make conditions.\n")
    assert text.count("met every row") == 2 and "Misses and failures\n\n  none" in text
    for name in LANE_FIGURES:
        assert text.count(f"    {name} ") == 2, name
    assert "specification at least 80 mV, met" in text


@pytest.mark.parametrize("broken", [
    fake_bench(LANE_FIGURES, status=1),
    fake_bench({**LANE_FIGURES, "eye_height_mv": 60.0}),
    fake_bench({k: v for k, v in LANE_FIGURES.items() if k != "eye_width_ui"}),
    fake_bench({**LANE_FIGURES, "prbs_bits": "many"}),
], ids=["exit 1", "row missed", "figure missing", "garbled figure"])
@pytest.mark.parametrize("order", [("ff_hot", "sf"), ("sf", "ff_hot")])
def test_conditions_record_a_failed_condition_and_fail(tmp_path, monkeypatch, broken, order):
    commands = {order[0]: fake_bench(LANE_FIGURES), order[1]: broken}
    status, text = run_conditions(tmp_path, monkeypatch, commands)
    assert status == 1
    assert text.count("met every row") == 1 and text.count("failed") == 1
    misses = text.split("Misses and failures")[1]
    assert f"  {order[1]}: " in misses and f"  {order[0]}: " not in misses


def test_limit_runs_holds_ngspice_runs_at_once(tmp_path, monkeypatch):
    import threading
    import time
    from types import SimpleNamespace

    running, most = [0], [0]
    lock = threading.Lock()

    def fake_popen(command, cwd, stdout, stderr):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        return SimpleNamespace(pid=1, returncode=None)

    def fake_wait(pid, options):
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return pid, 0, SimpleNamespace(ru_utime=0.0)

    monkeypatch.setattr(kit.subprocess, "Popen", fake_popen)
    monkeypatch.setattr(kit.os, "wait4", fake_wait)
    monkeypatch.setattr(kit, "spiceinit", lambda folder: None)
    monkeypatch.setattr(kit, "_slots", None)
    with pytest.raises(ValueError):
        kit.limit_runs(0)
    for limit in (1, 2):
        kit.limit_runs(limit)
        most[0] = 0
        folders = [tmp_path / f"{limit}_{k}" for k in range(4)]
        threads = [threading.Thread(target=kit.run, args=("* deck\n.end\n", folder))
                   for folder in folders]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        assert most[0] == limit
