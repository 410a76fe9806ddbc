"""The lane logic in Icarus, and its synthesis in yosys."""

import re
import shutil
import subprocess
import sys

import pytest

from bench import driver_tb, gen_driver, gen_presets, logic_run, logic_tb, prbs
from model import cases as model_cases

ROOT = logic_run.ROOT
BUILD = ROOT / "build" / "logic"


def step(size, flip):
    """Comparator high from code `flip` up, as the pull-up and DCC curves run."""
    return [int(code >= flip) for code in range(size)]


def pd_curve(flip_of_row):
    """Pull-down curve: high (node above the reference) below the flip of each pull-up row."""
    return [int(code < flip_of_row(row)) for row in range(64) for code in range(64)]


PU = step(64, 40)
PD = pd_curve(lambda row: 63 - row)
DCC = step(128, 50)


def calibrate(name, pu=PU, pd=PD, dcc=DCC, **options):
    return logic_run.calibrate(BUILD / name, pu, pd, dcc, **options)


def moves(trace, loop):
    return [(cycle, code) for cycle, name, code in trace if name == loop and cycle > 0]


# prbs and 32:16 stage

@pytest.mark.parametrize("seed", [0x7F, 0x5A, 0x01])
def test_prbs_words_match_reference(seed):
    image = logic_run.compile_bench(BUILD / f"prbs_{seed:02x}", "prbs_tb",
                                    parameters={"SEED": seed, "WORDS": 9})
    words = []
    for line in logic_run.simulate(image):
        match = re.fullmatch(r"word ([0-9a-f]{8})", line)
        assert match, line
        words.append(int(match[1], 16))
    assert len(words) == 9
    bits = [(word >> i) & 1 for word in words for i in range(32)]
    assert bits == prbs.prbs7(len(bits), seed)


def stream(name, prbs_on):
    image = logic_run.compile_bench(BUILD / name, "stream_tb")
    samples = []
    for line in logic_run.simulate(image, ["+cycles=40", f"+prbs={int(prbs_on)}"]):
        match = re.fullmatch(r"d ([01]) ([0-9a-f]{4})", line)
        assert match, line
        samples.append((int(match[1]), int(match[2], 16)))
    first_on = next(k for k, (enabled, _) in enumerate(samples) if enabled)
    assert all(value == 0 for _, value in samples[:first_on]), "d moved before drv_en"
    sent = [value for _, value in samples[first_on:]]
    start = next(k for k, value in enumerate(sent) if value)
    return sent[start:]


def test_user_words_leave_low_half_first():
    sent = stream("stream_user", prbs_on=False)
    assert len(sent) > 40
    pairs = [(sent[k], sent[k + 1]) for k in range(0, len(sent) - 1, 2)]
    for k, (low, high) in enumerate(pairs):
        assert low >> 8 == 0x0F and high >> 8 == 0xA5, f"pair {k}: {low:04x} {high:04x}"
        assert low & 0xFF == high & 0xFF, f"pair {k} mixes two words"
        if k:
            assert low & 0xFF == (pairs[k - 1][0] + 1) & 0xFF, f"pair {k} skips a word"


def test_prbs_reaches_d_in_serial_order():
    sent = stream("stream_prbs", prbs_on=True)
    bits = [(value >> i) & 1 for value in sent for i in range(16)]
    assert len(bits) > 4 * 127
    assert bits == prbs.prbs7(len(bits), 0x7F)


# calibration

def test_calibrate_converges_on_step_curves():
    found = calibrate("cal_nominal")
    assert (found["dcc"], found["zpu"], found["zpd"]) == (49, 40, 22)
    assert found["dcc_done"] and found["zpu_done"] and found["zpd_done"]
    assert not (found["dcc_timeout"] or found["zpu_timeout"] or found["zpd_timeout"])
    assert found["drv_en"] and not found["busy"]

    trace = found["trace"]
    assert [entry for entry in trace if entry[0] == 0] == [(0, "dcc", 64), (0, "zpu", 32), (0, "zpd", 32)]
    for loop, interval in (("dcc", 16), ("zpu", 10), ("zpd", 10)):
        steps = moves(trace, loop)
        assert all(b[0] - a[0] == interval for a, b in zip(steps, steps[1:])), loop
        assert all(abs(b[1] - a[1]) == 1 for a, b in zip(steps, steps[1:])), loop
    assert moves(trace, "dcc")[-1][0] < moves(trace, "zpu")[0][0]
    assert moves(trace, "zpu")[-1][0] < moves(trace, "zpd")[0][0]


# a balance on an end code keeps it with done and time-out, one beside it is plain done
@pytest.mark.parametrize("flip, dcc, zpu, zpd, timeout", [
    (1, 0, 0, 0, 1), (127, 127, 63, 63, 1), (2, 1, 1, 1, 0), (126, 126, 62, 62, 0)])
def test_calibrate_balance_at_each_end(flip, dcc, zpu, zpd, timeout):
    near = flip - 64 if flip > 63 else flip
    found = calibrate(f"cal_end_{flip}", pu=step(64, near), pd=pd_curve(lambda row: near),
                      dcc=step(128, flip))
    assert (found["dcc"], found["zpu"], found["zpd"]) == (dcc, zpu, zpd)
    assert found["dcc_done"] and found["zpu_done"] and found["zpd_done"]
    assert (found["dcc_timeout"], found["zpu_timeout"], found["zpd_timeout"]) == (timeout,) * 3
    assert found["drv_en"] and not found["busy"]


# the range end that a stuck comparator drives each search to
STUCK = [("dcc", 0, 127), ("dcc", 1, 0), ("zpu", 0, 63), ("zpu", 1, 0), ("zpd", 0, 0), ("zpd", 1, 63)]


@pytest.mark.parametrize("loop, level, end", STUCK)
def test_stuck_comparator_times_out_to_mid_scale_past_the_end(loop, level, end):
    curve = {"dcc": "dcc", "zpu": "pu", "zpd": "pd"}[loop]
    curves = {"pu": PU, "pd": PD, "dcc": DCC, curve: [level] * logic_run.CURVES[curve]}
    found = calibrate(f"cal_stuck_{loop}_{level}", **curves)
    assert found[loop] == logic_run.MID[loop]
    assert found[f"{loop}_timeout"] == 1 and found[f"{loop}_done"] == 0

    # one code a decision to the end, then back to mid-scale on the very next decision
    steps = moves(found["trace"], loop)
    interval = logic_run.INTERVALS["dcc" if loop == "dcc" else "zcal"]
    mid = logic_run.MID[loop]
    direction = 1 if end > mid else -1
    assert [code for _, code in steps] == list(range(mid + direction, end + direction, direction)) + [mid]
    assert [b[0] - a[0] for a, b in zip(steps, steps[1:])] == [interval] * abs(end - mid)

    others = [name for name in logic_run.LOOPS if name != loop]
    assert all(found[f"{name}_done"] and not found[f"{name}_timeout"] for name in others)
    assert found["drv_en"] and not found["busy"]


def test_override_skips_its_search():
    found = calibrate("cal_override", override={"dcc": 10, "zpu": 20})
    assert (found["dcc"], found["zpu"]) == (10, 20)
    assert not (found["dcc_done"] or found["dcc_timeout"] or found["zpu_done"] or found["zpu_timeout"])
    assert (0, "dcc", 10) in found["trace"] and not moves(found["trace"], "dcc")
    assert found["zpd"] == 63 - 20 and found["zpd_done"]


def test_decision_interval_from_timing():
    found = calibrate("cal_timing", timing={"zcal": 6, "dcc": 2})
    dcc_steps = moves(found["trace"], "dcc")
    zpu_steps = moves(found["trace"], "zpu")
    # an interval below 4 is raised to 4
    assert {b[0] - a[0] for a, b in zip(dcc_steps, dcc_steps[1:])} == {4}
    assert {b[0] - a[0] for a, b in zip(zpu_steps, zpu_steps[1:])} == {6}
    assert found["dcc"] == 49


# a decision uses the strobe three cycles before it, and five time constants of the
# zcal comparator input (17 ns each at ss) need 7 cycles of 12.8 ns before that strobe
def test_intervals_come_from_the_rtl_header():
    assert logic_run.INTERVALS == {"zcal": 10, "dcc": 16}
    assert logic_run.max_cycles() == 128 * 16 + 128 * 10 + 100
    assert logic_run.max_cycles({"zcal": 2}) == 128 * 16 + 128 * 4 + 100
    for source in ("registers.sv", "tb/logic_bench.sv", "tb/calibrate_tb.sv"):
        text = (ROOT / "rtl" / source).read_text()
        assert '`include "calibration.svh"' in text, source
        assert not re.search(r"8'd4\b|: 4\)|: 16\)", text), source


INTERVAL_HEADER = ("// reset values\n"
                   "localparam logic [7:0] ZCAL_INTERVAL = 8'd10;\n"
                   "localparam logic [7:0] DCC_INTERVAL = 8'd16;\n"
                   "localparam int RESTART_HOLD = 2;\n")


@pytest.mark.parametrize("text, message", [
    (INTERVAL_HEADER.replace("localparam logic [7:0] ZCAL_INTERVAL = 8'd10;\n", ""), "no zcal interval"),
    (INTERVAL_HEADER.replace("DCC_INTERVAL = 8'd16", "DCC_INTERVAL = 8'd1G"), "not an interval line"),
    (INTERVAL_HEADER.replace("8'd10;", "8'd10"), "not an interval line"),
    (INTERVAL_HEADER + "localparam logic [7:0] ZCAL_INTERVAL = 8'd12;\n", "given twice"),
    (INTERVAL_HEADER.replace("8'd16", "8'd0"), "outside 1 to 255"),
    (INTERVAL_HEADER.replace("8'd10", "8'd300"), "outside 1 to 255"),
])
def test_interval_parser_is_strict(tmp_path, text, message):
    header = tmp_path / "calibration.svh"
    header.write_text(INTERVAL_HEADER)
    assert logic_run.read_intervals(header) == {"zcal": 10, "dcc": 16}
    header.write_text(INTERVAL_HEADER.replace("8'd10", "8'd7").replace("8'd16", "8'd9"))
    assert logic_run.read_intervals(header) == {"zcal": 7, "dcc": 9}
    header.write_text(text)
    with pytest.raises(ValueError, match=message):
        logic_run.read_intervals(header)
    with pytest.raises(ValueError, match="no timing header"):
        logic_run.read_intervals(tmp_path / "none.svh")


@pytest.mark.parametrize("curves, message", [
    ({"pu": PU[:-1]}, "64"),
    ({"dcc": DCC[:-1] + [2]}, "not 0 or 1"),
    ({"pd": PD + [0]}, "4096"),
])
def test_calibrate_rejects_bad_curves(curves, message):
    with pytest.raises(ValueError, match=message):
        calibrate("cal_bad", **curves)


def test_calibrate_rejects_bad_override():
    with pytest.raises(ValueError):
        calibrate("cal_bad", override={"zpu": 64})
    with pytest.raises(ValueError):
        calibrate("cal_bad", override={"ffe": 1})


def test_curve_files_round_trip_and_reject_garbage(tmp_path):
    logic_run.write_curves(tmp_path, PU, PD, DCC, about="step curves")
    assert logic_run.read_curves(tmp_path) == {"pu": PU, "pd": PD, "dcc": DCC}
    text = (tmp_path / "pu.mem").read_text().splitlines()
    assert text[0].startswith("//") and len(text) == 65
    (tmp_path / "pu.mem").write_text("\n".join(text[:10] + ["x"] + text[11:]) + "\n")
    with pytest.raises(ValueError, match="not 0 or 1"):
        logic_run.read_curve(tmp_path / "pu.mem", "pu")
    with pytest.raises(ValueError, match="no curve file"):
        logic_run.read_curve(tmp_path / "none.mem", "pu")


def test_calibration_parser_is_strict():
    good = ["trace 0 dcc 64", "trace 0 zpu 32", "trace 0 zpd 32",
            "result cycles=10 busy=0 drv_en=1 status=170 dcc=1 zpu=2 zpd=3"]
    found = logic_run.parse_calibration(good)
    assert (found["dcc"], found["zpu"], found["zpd"], found["zpd_done"]) == (1, 2, 3, 1)
    with pytest.raises(RuntimeError, match="no result"):
        logic_run.parse_calibration(good[:3])
    with pytest.raises(RuntimeError, match="unexpected"):
        logic_run.parse_calibration(good[:3] + ["result cycles=10 busy=0 drv_en=1 status=x dcc=1 zpu=2 zpd=3"])
    with pytest.raises(RuntimeError, match="disagrees"):
        logic_run.parse_calibration(good[:3] + [good[3].replace("drv_en=1", "drv_en=0")])


# presets

def test_preset_selects_follow_slice_map():
    table = logic_run.preset_selects(BUILD / "presets")
    assert len(table) == 16
    for index, (npre, npost) in enumerate(gen_presets.PRESETS):
        assert table[index] == gen_driver.slice_map(npre, npost), index
    weights = [driver_tb.tap_weights(taps) for taps in table]
    assert [w["post"] for w in weights] == list(range(14)) + [12, 10]
    assert [w["pre"] for w in weights] == [0] * 14 + [1, 2]


def test_generated_table_is_current():
    subprocess.run([sys.executable, str(ROOT / "bench" / "gen_presets.py"), "--check"], check=True)
    first = (ROOT / "rtl" / "presets.svh").read_text().splitlines()[0]
    assert "generated" in first and gen_presets.COMMAND in first


def test_select_parser_is_strict():
    line = "preset {} sel=010010010010010010010 selb=101101101101101101101"
    lines = [line.format(k) for k in range(16)]
    assert logic_run.parse_selects(lines)[0] == ["main"] * 7
    with pytest.raises(RuntimeError, match="complement"):
        logic_run.parse_selects([lines[0].replace("selb=1", "selb=0")] + lines[1:])
    with pytest.raises(RuntimeError, match="one-hot"):
        logic_run.parse_selects([lines[0].replace("sel=010", "sel=011").replace("selb=101", "selb=100")] + lines[1:])
    with pytest.raises(RuntimeError, match="printed"):
        logic_run.parse_selects(lines[:15])


# reset test

def test_reset_leaves_no_unknown_output():
    assert logic_tb.reset_test(BUILD / "reset") == 0


def test_reset_test_sees_a_flop_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    sequencer = rtl / "sequencer.sv"
    text = sequencer.read_text()
    assert text.count("            zsel <= 1'b0;\n") == 1
    sequencer.write_text(text.replace("            zsel <= 1'b0;\n", ""))
    # zsel and its complement zselb
    assert logic_tb.reset_test(tmp_path / "run", rtl=rtl) == 2


def test_reset_parser_is_strict():
    assert logic_tb.parse_reset(["reset_outputs = 112", "reset_unknowns = 3"]) == 3
    with pytest.raises(RuntimeError):
        logic_tb.parse_reset(["reset_outputs = 112"])
    with pytest.raises(RuntimeError):
        logic_tb.parse_reset(["reset_outputs = 112", "reset_unknowns = x"])


# logic bench

def write_case(root, name, pu, pd, dcc, settings=""):
    folder = root / name
    logic_run.write_curves(folder, pu, pd, dcc)
    (folder / "case.toml").write_text(f'about = "{name.replace("_", " ")}"\n{settings}')
    return folder


def shared_case(root, name, settings):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "case.toml").write_text(f'about = "{name.replace("_", " ")}"\ncurves = "nominal"\n{settings}')
    return folder


def synthetic_cases(root, bus_cases=False):
    shutil.rmtree(root, ignore_errors=True)
    write_case(root, "nominal", PU, PD, DCC, "presets = [0, 6, 13, 14, 15]\n")
    write_case(root, "end_balances", step(64, 1), pd_curve(lambda row: 63), step(128, 127),
               "timing = {zcal = 6, dcc = 9}\n")
    write_case(root, "stuck_high", [1] * 64, [1] * 4096, [1] * 128)
    write_case(root, "stuck_low", [0] * 64, [0] * 4096, [0] * 128, "timing = {zcal = 2, dcc = 5}\n")
    if bus_cases:
        shared_case(root, "restart", "restart = true\n")
        for loop, code in (("dcc", 100), ("zpu", 10), ("zpd", 50)):
            shared_case(root, f"override_{loop}", f'override = {{loop = "{loop}", code = {code}}}\n')
        for phase in (0, 3, 5, 7):
            shared_case(root, f"reset_phase_{phase}", f"release_phase = {phase}\n")
        for loop in logic_run.LOOPS:
            shared_case(root, f"held_{loop}", f'held = "{loop}"\n')
    return root


def test_logic_bench_passes_synthetic_cases():
    cases = synthetic_cases(BUILD / "cases", bus_cases=True)
    figures = logic_tb.run(cases, BUILD / "bench")
    assert figures == {"failures": 0, "cases": 15, "reset_unknowns": 0}


def bench_on_changed_rtl(name, source, changes):
    """Failure reasons by case of the logic bench, on the synthetic cases with their bus
    writes, of a copy of the RTL with (old, new) text changes in one source."""
    rtl = BUILD / name / "rtl"
    shutil.rmtree(rtl.parent, ignore_errors=True)
    shutil.copytree(ROOT / "rtl", rtl)
    text = (rtl / source).read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    (rtl / source).write_text(text)
    cases = synthetic_cases(BUILD / name / "cases", bus_cases=True)
    folder = BUILD / name / "run"
    image = logic_run.compile_bench(folder, "logic_bench", rtl)
    failed = {}
    for case_folder in logic_tb.case_folders(cases):
        case = logic_tb.read_case(case_folder)
        failures, _, reasons = logic_tb.run_case(image, case, folder / case["name"])
        if failures:
            failed[case["name"]] = reasons
    return failed


OVERRIDES = {"override_dcc", "override_zpu", "override_zpd"}
HELD = {"held_dcc", "held_zpu", "held_zpd"}
NO_STOP = (".stop(!launch && skip && step ==", ".stop(1'b0 && step ==")
NO_SKIP = ("if (finished || skip || missed)", "if (finished || missed)")


# each change undoes one part of the restart and override fixes
@pytest.mark.parametrize("name, source, changes, cases, reason", [
    ("late_drv_en", "tx_logic.sv", [(" && !start_write;", ";")], {"restart"},
     r"drv_en high at cycle \d+, as start was written"),
    ("short_hold", "calibration.svh", [("RESTART_HOLD = 2", "RESTART_HOLD = 1")], {"restart"},
     r"codes moved at the restart 6\.7 ns after the last data"),
    ("no_stop", "sequencer.sv", [NO_STOP], OVERRIDES, r"once its override is cleared, not mid-scale"),
    ("no_skip", "sequencer.sv", [NO_SKIP], OVERRIDES,
     r"code first moved at cycle \d+, \w+ override|zsel high at cycle \d+ outside"),
    ("running", "sequencer.sv", [NO_STOP, NO_SKIP], OVERRIDES,
     r"overridden during its search, but done \d time-out 1|zsel high at cycle \d+ outside"),
    ("unseen", "sequencer.sv", [("assign finished = seen && !searching;", "assign finished = !searching;")],
     HELD, r"missed its start, but done 0 time-out 0|zsel high at cycle \d+ outside"),
    ("no_watchdog", "sequencer.sv", [("&& unseen == START_WAIT - 1;", "&& 1'b0;")], HELD,
     r"sequence did not complete within \d+ cycles"),
])
def test_logic_bench_sees_each_restart_and_override_fix_undone(name, source, changes, cases, reason):
    failed = bench_on_changed_rtl(f"undone_{name}", source, changes)
    assert set(failed) == cases
    for case in cases:
        assert any(re.search(reason, line) for line in failed[case]), failed[case]


STUCK_CASES = {"stuck_high", "stuck_low"}


# each change undoes one part of the rule for the range ends
@pytest.mark.parametrize("name, changes, cases, reason", [
    ("end_balance_unflagged", [("timeout <= at_end;", "timeout <= 1'b0;")], {"end_balances"},
     r"flip at code (0|63|127), but done 1 time-out 0"),
    ("end_code_held", [("timeout <= 1'b1;\n                code <= MID;", "timeout <= 1'b1;")],
     STUCK_CASES, r"code (0|63|127) after a time-out, not mid-scale"),
    ("end_unflagged", [("timeout <= 1'b1;\n                code <= MID;", "code <= MID;")],
     STUCK_CASES, r"no flip up to code (0|63|127), but done 0 time-out 0|code moved at cycle \d+ before"),
    ("wrapping", [("end else if (past_end) begin", "end else if (1'b0) begin")], STUCK_CASES,
     r"sequence did not complete within \d+ cycles"),
])
def test_logic_bench_sees_each_end_rule_undone(name, changes, cases, reason):
    failed = bench_on_changed_rtl(f"undone_{name}", "search.sv", changes)
    assert set(failed) == cases
    for case in cases:
        assert any(re.search(reason, line) for line in failed[case]), failed[case]


@pytest.mark.parametrize("settings, message", [
    ('curves = "restart"\n', "holds"),
    ('curves = "none"\n', "no curve file"),
    ('curves = "override_dcc"\nrestart = 1\n', "not true or false"),
    ('curves = "nominal"\noverride = {loop = "ffe", code = 1}\n', "unknown loop"),
    ('curves = "nominal"\noverride = {loop = "zpu", code = 64}\n', "outside 0 to 63"),
    ('curves = "nominal"\noverride = {loop = "zpu"}\n', "is not"),
    ('curves = "../nominal"\n', "not another case"),
    ('curves = "nominal"\nrelease_phase = 8\n', "is not 0 to 7"),
    ('curves = "nominal"\nrelease_phase = -1\n', "is not 0 to 7"),
    ('curves = "nominal"\nrelease_phase = true\n', "is not 0 to 7"),
    ('curves = "nominal"\nrelease_phase = "2"\n', "is not 0 to 7"),
    ('curves = "nominal"\nheld = "ffe"\n', "is not one of"),
    ('curves = "nominal"\nheld = "zpu"\noverride = {loop = "zpu", code = 10}\n', "held and override"),
])
def test_case_reader_checks_bus_settings(tmp_path, settings, message):
    cases = synthetic_cases(tmp_path / "cases", bus_cases=True)
    case = logic_tb.read_case(cases / "override_zpu")
    assert case["override"] == {"loop": "zpu", "code": 10} and case["folder"] == (cases / "nominal").resolve()
    assert logic_tb.read_case(cases / "restart")["restart"] is True
    folder = cases / "odd"
    if message == "holds":
        logic_run.write_curves(folder, PU, PD, DCC)
    else:
        folder.mkdir()
    (folder / "case.toml").write_text(f'about = "odd"\n{settings}')
    with pytest.raises(logic_tb.CaseError, match=message):
        logic_tb.read_case(folder)


def test_synthetic_cases_are_as_model_cases_writes_them(tmp_path):
    synthetic = model_cases.synthetic_cases()
    assert {"stuck_low", "stuck_high", "balance_at_code_0", "balance_at_top_code"} <= set(synthetic)
    model_cases.write(synthetic, tmp_path)
    for name in synthetic:
        written = sorted(path.name for path in (tmp_path / name).iterdir())
        committed = sorted(path.name for path in (model_cases.CASES / name).iterdir())
        assert written == committed == ["case.toml", "dcc.mem", "pd.mem", "pu.mem"], name
        for file in written:
            assert (tmp_path / name / file).read_text() == (model_cases.CASES / name / file).read_text()


# a high pull-up or DCC decision steps down, a high pull-down one up
def test_end_balance_curves():
    pu, pd, dcc = model_cases.balance_at_end(top=False)
    assert pu == [0] + [1] * 63 and dcc == [0] + [1] * 127 and pd == ([1] + [0] * 63) * 64
    pu, pd, dcc = model_cases.balance_at_end(top=True)
    assert pu == [0] * 63 + [1] and dcc == [0] * 127 + [1] and pd == ([1] * 63 + [0]) * 64


def test_bus_cases_are_as_model_cases_writes_them():
    shared = model_cases.shared_cases()
    phases = {f"reset_phase_{phase}" for phase in range(logic_run.RELEASE_PHASES)}
    training = {"training_limits", "training_calibration", "training_reset"}
    assert set(shared) == {"recalibration", "override_dcc", "override_zpu", "override_zpd"} | phases | HELD | training
    for name, (about, curves, settings) in shared.items():
        folder = model_cases.CASES / name
        assert curves is None and not list(folder.glob("*.mem")), name
        assert (folder / "case.toml").read_text() == model_cases.case_text(about, settings), name
        case = logic_tb.read_case(folder)
        assert case["folder"] == (model_cases.CASES / "nominal").resolve()


@pytest.mark.parametrize("damage", ["missing", "short", "character", "toml"])
def test_logic_bench_fails_a_garbled_case(damage):
    cases = synthetic_cases(BUILD / f"cases_{damage}")
    folder = cases / "nominal"
    if damage == "missing":
        (folder / "pd.mem").unlink()
    elif damage == "short":
        (folder / "dcc.mem").write_text("0\n" * 127)
    elif damage == "character":
        (folder / "pu.mem").write_text("0\n" * 30 + "2\n" + "1\n" * 33)
    else:
        (folder / "case.toml").write_text('presets = [0]\n')
    figures = logic_tb.run(cases, BUILD / f"bench_{damage}")
    assert figures["failures"] == 1 and figures["cases"] == 4


def test_logic_bench_needs_cases(tmp_path):
    with pytest.raises(RuntimeError, match="no cases"):
        logic_tb.run(tmp_path, BUILD / "bench_empty")
    with pytest.raises(RuntimeError, match="no case folder"):
        logic_tb.run(tmp_path / "none", BUILD / "bench_empty")


def test_case_parser_is_strict():
    assert logic_tb.parse_case(["case_cycles = 5", "case_failures = 0"]) == (0, 5, [])
    assert logic_tb.parse_case(["fail a: b", "case_cycles = 5", "case_failures = 1"])[0] == 1
    with pytest.raises(RuntimeError):
        logic_tb.parse_case(["case_cycles = 5"])
    with pytest.raises(RuntimeError):
        logic_tb.parse_case(["case_cycles = 5", "case_failures = 2", "fail a: b"])
    with pytest.raises(RuntimeError):
        logic_tb.parse_case(["case_cycles = 5", "case_failures = 0", "stray"])


def bench_in_copy(name, patch=None):
    """The logic bench of a copy of the project, optionally with a patch applied."""
    copy = BUILD / name
    shutil.rmtree(copy, ignore_errors=True)
    for part in ("rtl", "bench", "tests/faults"):
        shutil.copytree(ROOT / part, copy / part)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=copy, check=True)
    cases = synthetic_cases(BUILD / f"{name}_cases")
    result = subprocess.run([sys.executable, str(copy / "bench" / "logic_tb.py"), "--cases", str(cases),
                             "--folder", str(copy / "run")], capture_output=True, text=True, check=True)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return {key: int(value) for key, value in figures.items()}


def test_planted_timeout_fault_is_caught():
    patch = "tests/faults/logic_timeout.patch"
    assert "deliberate test bug" in (ROOT / patch).read_text().splitlines()[0].lower()
    assert bench_in_copy("fault_clean")["failures"] == 0
    assert bench_in_copy("fault_timeout", patch)["failures"] > 0


# synthesis

def synthesize(sources, top, folder):
    folder.mkdir(parents=True, exist_ok=True)
    script = (f"read_slang --top {top} -I {ROOT / 'rtl'} {' '.join(map(str, sources))}; "
              f"synth -top {top}; select -assert-none t:$dlatch t:$adlatch t:$_DLATCH* t:$_SR_* t:$sr")
    yosys = logic_run.tool("yosys")
    result = subprocess.run([yosys, "-q", "-l", str(folder / "yosys.log"), "-p", script],
                            capture_output=True, text=True)
    return result.returncode, (folder / "yosys.log").read_text()


def test_synthesis_infers_no_latch():
    code, log = synthesize(logic_run.sources(), logic_run.TOP, BUILD / "synth")
    assert code == 0, log[-2000:]
    assert "Latch inferred" not in log


def test_latch_check_sees_a_latch(tmp_path):
    source = tmp_path / "hold.sv"
    source.write_text("module hold (input logic en, input logic d, output logic q);\n"
                      "    always_latch if (en) q = d;\nendmodule\n")
    code, _ = synthesize([source], "hold", tmp_path)
    assert code != 0
