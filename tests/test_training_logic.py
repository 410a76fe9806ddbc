"""Transmit FFE training through UPDATE: the generated selects, logic_run.train and the
logic bench's training cases."""

import re
import shutil
import subprocess
import sys

import pytest

from bench import gen_driver, gen_presets, logic_run, logic_tb

ROOT = logic_run.ROOT
BUILD = ROOT / "build" / "logic" / "training"
CASES = ROOT / "tests" / "cases" / "logic"
TRAINING_CASES = ("training_calibration", "training_limits", "training_reset")

# pairs with both taps below the 8-unit slice and more than the 10 units under it
UNFORMABLE = [(4, 7), (5, 6), (5, 7), (6, 5), (6, 6), (6, 7), (7, 4), (7, 5), (7, 6), (7, 7)]


def slice_map_or_none(npre, npost):
    try:
        return gen_driver.slice_map(npre, npost)
    except ValueError:
        return None


# generated header

def test_tap_selects_follow_slice_map_for_every_pair():
    table = logic_run.tap_table(BUILD / "taps")
    legal = {(npre, npost): slice_map_or_none(npre, npost) for npre in range(32) for npost in range(32)}
    legal = {pair: taps for pair, taps in legal.items() if taps is not None}
    assert len(legal) == 180
    assert set(table) == set(legal)
    for pair, taps in legal.items():
        assert table[pair] == taps, pair


def test_formable_pairs():
    pairs = set(gen_presets.legal_pairs())
    assert len(pairs) == 180
    below_sum = {(npre, npost) for npre in range(19) for npost in range(19 - npre)}
    assert sorted(below_sum - pairs) == UNFORMABLE
    assert (18, 0) in pairs and (0, 18) in pairs and (8, 10) in pairs and (19, 0) not in pairs
    assert set(gen_presets.PRESETS) <= pairs


def test_generated_headers_are_current(tmp_path, monkeypatch):
    subprocess.run([sys.executable, str(ROOT / "bench" / "gen_presets.py"), "--check"], check=True)
    first = (ROOT / "rtl" / "taps.svh").read_text().splitlines()[0]
    assert "generated" in first and gen_presets.COMMAND in first
    text = gen_presets.headers()[gen_presets.TAPS_HEADER]
    assert "localparam int SIDE_MAX = 18;" in text and "localparam int MAIN_FLOOR = 22;" in text
    stale = tmp_path / "taps.svh"
    stale.write_text(text.replace("SIDE_MAX = 18", "SIDE_MAX = 19"))
    monkeypatch.setattr(gen_presets, "TAPS_HEADER", stale)
    monkeypatch.setattr(sys, "argv", ["gen_presets.py", "--check"])
    with pytest.raises(SystemExit, match="taps.svh"):
        gen_presets.main()


def test_formable_rule_is_checked_against_slice_map(monkeypatch):
    monkeypatch.setattr(gen_presets, "formable", lambda npre, npost: npre + npost <= 18)
    with pytest.raises(ValueError, match=r"formable\(\) is not the slice map"):
        gen_presets.taps_text()


# logic_run.train

def test_request_words():
    assert logic_run.request_word({"pre": "increment"}) == (0x01, 0)
    assert logic_run.request_word({"post": "decrement"}) == (0x20, 0)
    assert logic_run.request_word({"main": "reserved", "pre": "hold"}) == (0x0C, 0)
    assert logic_run.request_word({"preset": 14}) == (0x2000, 14)
    assert logic_run.request_word({"preset": 3, "post": "increment"}) == (0x2010, 3)
    for bad in ({}, {"pre": "up"}, {"tap": "hold"}, {"preset": 16}, {"preset": True}, "pre"):
        with pytest.raises(ValueError):
            logic_run.request_word(bad)
    with pytest.raises(ValueError, match="no training requests"):
        logic_run.train(BUILD / "empty", [])


U, N, MIN, MAX = "updated", "not_updated", "minimum", "maximum"

# request, then Npre, Npost and the status of pre, main and post after it
SEQUENCE = [
    ({"pre": "decrement"}, 0, 0, MIN, MAX, N),
    ({"post": "decrement"}, 0, 0, N, MAX, MIN),
    ({"main": "increment"}, 0, 0, N, MAX, N),
    ({"pre": "reserved", "post": "reserved"}, 0, 0, N, MAX, N),
    ({"pre": "increment"}, 1, 0, U, N, N),
    ({"preset": 14}, 1, 12, N, N, U),
    ({"preset": 14}, 1, 12, N, N, N),
    ({"post": "increment"}, 1, 13, N, N, U),
    ({"post": "increment"}, 1, 14, N, N, U),
    ({"post": "increment"}, 1, 15, N, N, U),
    ({"post": "increment"}, 1, 16, N, N, U),
    ({"pre": "increment", "post": "increment"}, 1, 17, MAX, MIN, U),
    ({"pre": "increment"}, 1, 17, MAX, MIN, N),
    ({"post": "increment"}, 1, 17, N, MIN, MAX),
    ({"preset": 15, "pre": "increment", "post": "decrement"}, 2, 10, U, N, U),
    ({"post": "decrement"}, 2, 9, N, N, U),
    ({"pre": "increment"}, 3, 9, U, N, N),
    ({"post": "decrement", "main": "decrement"}, 3, 8, N, N, U),
    ({"post": "decrement"}, 3, 7, N, N, U),
    ({"pre": "increment"}, 3, 7, MAX, N, N),
    ({"preset": 0}, 0, 0, U, MAX, U),
]


def test_train_known_sequence():
    steps = logic_run.train(BUILD / "train", [request for request, *_ in SEQUENCE])
    assert len(steps) == len(SEQUENCE)
    for k, (step, (request, npre, npost, pre, main, post)) in enumerate(zip(steps, SEQUENCE)):
        assert (step["npre"], step["npost"], step["nmain"]) == (npre, npost, 40 - npre - npost), (k, request)
        assert step["status"] == {"pre": pre, "main": main, "post": post}, (k, request)
        assert step["taps"] == gen_driver.slice_map(npre, npost), k


def test_train_from_a_preset_to_each_limit():
    requests = [{"preset": 13}] + [{"pre": "increment"}] * 6
    steps = logic_run.train(BUILD / "train_preset", requests)
    assert [(s["npre"], s["npost"]) for s in steps] == [(0, 13), (1, 13), (2, 13), (3, 13), (4, 13),
                                                        (5, 13), (5, 13)]
    assert steps[5]["status"] == {"pre": U, "main": MIN, "post": N}
    assert steps[6]["status"] == {"pre": MAX, "main": MIN, "post": N}
    # 8 + 4 + 1 on post, 2 + 2 + 1 on pre
    assert steps[5]["taps"] == ["main", "post", "post", "pre", "pre", "post", "pre"]


GOOD = ["step 0 npre=1 npost=12 nmain=27 status=010000 "
        "sel=001010100100010100010 selb=110101011011101011101",
        "step 1 npre=0 npost=12 nmain=28 status=000001 "
        "sel=100100100010010100010 selb=011011011101101011101"]


def test_training_parser_is_strict():
    steps = logic_run.parse_training(GOOD, 2)
    assert steps[0]["status"] == {"pre": N, "main": N, "post": U}
    assert steps[1]["status"] == {"pre": U, "main": N, "post": N}
    assert steps[0]["taps"] == gen_driver.slice_map(1, 12)
    with pytest.raises(RuntimeError, match="steps printed"):
        logic_run.parse_training(GOOD[:1], 2)
    with pytest.raises(RuntimeError, match="unexpected line"):
        logic_run.parse_training([GOOD[0], GOOD[1].replace("npost=12", "npost=1x")], 2)
    with pytest.raises(RuntimeError, match="unexpected line"):
        logic_run.parse_training([GOOD[0], GOOD[1][:-3]], 2)
    with pytest.raises(RuntimeError, match="was due"):
        logic_run.parse_training([GOOD[1], GOOD[0]], 2)
    with pytest.raises(RuntimeError, match="Nmain"):
        logic_run.parse_training([GOOD[0].replace("nmain=27", "nmain=28")], 1)
    with pytest.raises(RuntimeError, match="slice map"):
        logic_run.parse_training([GOOD[0].replace("npre=1 npost=12 nmain=27", "npre=0 npost=13 nmain=27")], 1)
    with pytest.raises(RuntimeError, match="complement"):
        logic_run.parse_training([GOOD[0].replace("selb=1", "selb=0")], 1)
    with pytest.raises(RuntimeError, match="no slice map"):
        logic_run.parse_training([GOOD[0].replace("npre=1 npost=12 nmain=27", "npre=4 npost=7 nmain=29")], 1)


def test_training_needs_its_lines(tmp_path, monkeypatch):
    printed = logic_run.simulate

    def drop_last(image, arguments=(), log=None):
        return printed(image, arguments, log)[:-1]

    monkeypatch.setattr(logic_run, "simulate", drop_last)
    with pytest.raises(RuntimeError, match="1 steps printed, not 2"):
        logic_run.train(tmp_path, [{"pre": "increment"}, {"post": "increment"}])


# logic bench

def training_cases(root):
    shutil.rmtree(root, ignore_errors=True)
    shutil.copytree(CASES / "nominal", root / "nominal")
    for name in TRAINING_CASES:
        shutil.copytree(CASES / name, root / name)
    return root


def test_logic_bench_passes_training_cases():
    figures = logic_tb.run(training_cases(BUILD / "cases"), BUILD / "bench")
    assert figures == {"failures": 0, "cases": 4, "reset_unknowns": 0}


def test_case_reader_checks_training(tmp_path):
    cases = training_cases(tmp_path / "cases")
    assert logic_tb.read_case(cases / "training_limits")["training"] == "limits"
    assert logic_tb.read_case(cases / "nominal")["training"] is None
    (cases / "odd").mkdir()
    (cases / "odd" / "case.toml").write_text('about = "odd"\ncurves = "nominal"\ntraining = "ffe"\n')
    with pytest.raises(logic_tb.CaseError, match="is not one of"):
        logic_tb.read_case(cases / "odd")


def training_bench_on_changed_rtl(name, source, changes):
    rtl = BUILD / name / "rtl"
    shutil.rmtree(rtl.parent, ignore_errors=True)
    shutil.copytree(ROOT / "rtl", rtl)
    text = (rtl / source).read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    (rtl / source).write_text(text)
    cases = training_cases(BUILD / name / "cases")
    folder = BUILD / name / "run"
    image = logic_run.compile_bench(folder, "logic_bench", rtl)
    failed = {}
    for case_folder in logic_tb.case_folders(cases):
        failures, _, reasons = logic_tb.run_case(image, logic_tb.read_case(case_folder), folder / case_folder.name)
        if failures:
            failed[case_folder.name] = reasons
    return failed


# each change undoes one rule of the coefficient update
@pytest.mark.parametrize("name, source, changes, cases, reason", [
    ("both_taken", "ffe_update.sv",
     [("pre_legal && (!post_legal || together)", "pre_legal")],
     {"training_limits"}, r"UPDATE reads Npre \d+ Npost \d+ Nmain \d+ status \d+, not"),
    ("sum_only", "taps.svh", [("\n           && (npre >= SPLIT || npost >= SPLIT || npre + npost <= SHARED_MAX)", "")],
     {"training_limits"}, r"UPDATE reads Npre \d+|selects give Npre"),
    ("busy_ignored", "ffe_update.sv", [("end else if (write && busy) begin", "end else if (1'b0) begin")],
     {"training_calibration"}, r"UPDATE reads Npre \d+"),
    ("train_kept", "registers.sv", [("            train <= 1'b0;\n", "")],
     {"training_reset"}, r"CTRL reads 0000000a after reset"),
    ("status_kept", "ffe_update.sv", [("            reported <= 1'b0;\n        end else if (write && busy)",
                                        "        end else if (write && busy)")],
     {"training_reset"}, r"after reset: UPDATE reads"),
])
def test_logic_bench_sees_each_training_rule_undone(name, source, changes, cases, reason):
    failed = training_bench_on_changed_rtl(f"undone_{name}", source, changes)
    assert set(failed) == cases
    for case in cases:
        assert any(re.search(reason, line) for line in failed[case]), failed[case]
