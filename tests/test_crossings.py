import sys
import threading
import time
from pathlib import Path

import pytest

from bench import cmp_tb, crossings, kit, trim_dcc, trim_sst

ROWS = [
    {"name": "floor", "figure": "blk.gain_db", "min": 12, "unit": "dB"},
    {"name": "ceiling", "figure": "blk.step_db", "max": 1.5, "unit": "dB"},
    {"name": "window", "figure": "blk.z_ohm", "min": 45, "max": 55, "unit": "ohm"},
    {"name": "window_samples", "figure": "blk.z_ohm", "min": 46, "max": 54, "samples": 5},
    {"name": "typical_only", "figure": "blk.energy", "max": 28, "corners": ["tt"], "reason": "r"},
    {"name": "duty", "figure": "blk.duty_pct", "min": 47, "max": 53, "at": {"duty_in": [40, 60]}},
    {"name": "wish", "figure": "blk.ber", "min": 12, "stretch": True},
    {"name": "other", "figure": "elsewhere.z_ohm", "min": 1},
]


def judged(figures, params=None, health=None):
    limits = crossings.limits_for("blk", params or {"duty_in": 40}, ROWS)
    values = {name: [value] for name, value in figures.items()}
    return crossings.judge("blk", values, limits, health={} if health is None else health)


GOOD = {"gain_db": 13.0, "step_db": 1.2, "z_ohm": 50.0, "duty_pct": 50.0, "ber": 14.0}


# limit lookup

def test_lookup_keeps_rows_that_hold_at_a_crossing():
    limits = crossings.limits_for("blk", {"duty_in": 40}, ROWS)
    assert sorted(limits) == ["ber", "duty_pct", "gain_db", "step_db", "z_ohm"]
    z = limits["z_ohm"]
    assert len(z) == 1 and (z[0].row, z[0].low, z[0].high) == ("window", 45, 55)
    assert (limits["gain_db"][0].low, limits["gain_db"][0].high) == (12, None)
    assert (limits["step_db"][0].low, limits["step_db"][0].high) == (None, 1.5)


@pytest.mark.parametrize("params", [{"duty_in": 50}, {}])
def test_an_at_row_needs_the_run_to_take_one_of_its_values(params):
    assert "duty_pct" not in crossings.limits_for("blk", params, ROWS)


def test_lookup_of_the_locked_rows():
    zcal = crossings.limits_for("zcal")
    assert [(l.low, l.high) for l in zcal["zout_pu_ohm"]] == [(45, 55)]
    assert [(l.low, l.high) for l in zcal["zout_pd_ohm"]] == [(45, 55)]
    driver = crossings.limits_for("driver")
    assert driver["return_loss_db"][0].low == 12 and driver["deemph_max_db"][0].low == 8
    assert driver["deemph_step_db"][0].high == 1.5 and driver["deemph_min_db"][0].high == 0.2
    assert [(l.low, l.high) for l in crossings.limits_for("dcc", {"duty_in": 60})["duty_pct"]] \
        == [(47, 53)]
    assert "energy_pj_per_bit" not in crossings.limits_for("lane")
    offset = crossings.limits_for("cmp")["offset_mv"][0]
    assert (offset.low, offset.high) == (-cmp_tb.OFFSET_LIMIT_MV, cmp_tb.OFFSET_LIMIT_MV)
    assert offset.source == "plan budget"
    step = crossings.limits_for("zcal")["replica_pd_step_pct"][0]
    assert (step.low, step.high) == (None, trim_sst.STEP_LIMIT)
    assert crossings.limits_for("dcc", {"duty_in": 40})["dcc_step_max_pct"][0].high \
        == trim_dcc.STEP_LIMIT


def test_a_broken_row_raises():
    with pytest.raises(RuntimeError):
        crossings.limits_for("blk", {}, [{"name": "bare", "figure": "blk.x"}])
    with pytest.raises(RuntimeError):
        crossings.limits_for("blk", {}, [{"name": "flat", "figure": "x", "min": 1}])
    with pytest.raises(RuntimeError):
        crossings.limits_for("blk", {}, [{"figure": "blk.x", "min": 1}])


# misses

def test_figures_inside_every_bound_miss_nothing():
    lines, misses = judged(GOOD)
    assert misses == []
    assert len(lines) == len(GOOD)


@pytest.mark.parametrize("name, inside, outside", [
    ("gain_db", 12.001, 11.999),
    ("step_db", 1.499, 1.501),
    ("z_ohm", 45.01, 44.99),
    ("z_ohm", 54.99, 55.01),
    ("duty_pct", 47.0, 46.9),
    ("duty_pct", 53.0, 53.1),
])
def test_a_figure_just_outside_its_bound_is_a_miss(name, inside, outside):
    assert judged({**GOOD, name: inside})[1] == []
    misses = judged({**GOOD, name: outside})[1]
    assert len(misses) == 1 and misses[0].startswith(f"{name} = ")


def test_a_stretch_row_is_printed_and_never_a_miss():
    lines, misses = judged({**GOOD, "ber": 3.0})
    assert misses == []
    assert any("stretch" in line and "MISSED" in line for line in lines)


def test_a_missing_figure_is_a_miss():
    figures = dict(GOOD)
    del figures["z_ohm"]
    assert judged(figures)[1] == ["no z_ohm figure"]
    assert judged(GOOD, health={"timeout": 0})[1] == ["no timeout figure"]


def test_a_health_state_must_hold_exactly():
    assert judged({**GOOD, "timeout": 0}, health={"timeout": 0})[1] == []
    assert judged({**GOOD, "timeout": 1}, health={"timeout": 0})[1] == ["timeout = 1, not 0"]


# bench output

def test_figures_are_read_with_their_units_after_them():
    text = "* ss\nzout_pu_ohm = 49.277\ntsq_16_8 = 228.9  (ps)\nnote: done\nZPU_CODE = 28\n"
    assert crossings.parse_figures(text) == {"zout_pu_ohm": [49.277], "tsq_16_8": [228.9],
                                             "zpu_code": [28]}


def test_every_value_of_a_repeated_name_is_kept_in_order():
    text = "even_bit_pct = 48.5\ncpu_s = 2\neven_bit_pct = 51.25\n"
    assert crossings.parse_figures(text) == {"even_bit_pct": [48.5, 51.25], "cpu_s": [2]}


@pytest.mark.parametrize("text", [
    "zout_pu_ohm = nan\n",
    "zout_pu_ohm = 49.3.2\n",
    "zout_pu_ohm = fifty\n",
    "zout_pu_ohm =\n",
    "zout_pu_ohm = inf\n",
    "zout_pu_ohm = 49\nzout_pu_ohm = -inf\n",
    "zout_pu_ohm = 49\nzout_pu_ohm = 5l\n",
])
def test_a_garbled_output_raises(text):
    with pytest.raises(ValueError):
        crossings.parse_figures(text)


def job(block="blk", minutes=None):
    return crossings.Job("ss_cold", block, block, kit.ROOT / "build" / "x", ["true"],
                         params={"duty_in": 40}, minutes=minutes)


def outcome(stdout, returncode=0, stderr="", cpu=1.0, minutes=None):
    figures = "".join(f"{k} = {v}\n" for k, v in stdout.items()) if isinstance(stdout, dict) else stdout
    return crossings.assess(job(minutes=minutes), returncode, cpu, figures, stderr, ROWS)


@pytest.mark.parametrize("first, second", [(49, 51), (51, 49)])
def test_a_name_printed_with_two_values_is_a_miss(first, second):
    good = "".join(f"{k} = {v}\n" for k, v in GOOD.items() if k != "z_ohm")
    misses = outcome(f"z_ohm = {first}\n{good}z_ohm = {second}\n").misses
    assert misses == [f"z_ohm is printed as {first:g} and {second:g}"]


def test_a_name_printed_twice_with_one_value_is_one_line():
    result = outcome("".join(f"{k} = {v}\n" for k, v in GOOD.items()) + "z_ohm = 50.0\n")
    assert result.misses == []
    assert sum(line.startswith("z_ohm ") for line in result.lines) == 1


def test_a_clean_run_has_no_miss():
    assert outcome(GOOD).misses == []


def test_a_crash_a_garble_and_silence_are_misses():
    crashed = outcome(GOOD, 1, "Traceback\nRuntimeError: ngspice failed\n")
    assert crashed.misses == ["the bench exited with 1: RuntimeError: ngspice failed"]
    killed = outcome("", -9, "")
    assert killed.misses == ["the bench was killed by signal 9 (SIGKILL): no message"]
    assert outcome("zout_pu_ohm = nan\n").misses[0].startswith("garbled output")
    assert outcome("").misses == ["printed no figure"]
    assert outcome(GOOD, None, "could not start").misses == ["crashed: could not start"]


def test_a_bench_that_prints_its_own_misses_keeps_them():
    result = outcome("prbs_bits = 180\nmiss: 4:2 sampling margin 0.21 against 0.25\n", 1)
    assert result.misses[:2] == ["4:2 sampling margin 0.21 against 0.25", "the bench exited with 1: no message"]


def test_cpu_over_the_bench_minutes_is_a_miss():
    assert outcome(GOOD, cpu=590, minutes=10).misses == []
    assert len(outcome(GOOD, cpu=610, minutes=10).misses) == 1


# runs

# a second of CPU, against which the two interpreters' start (0.15 s alone, 0.26 s beside
# the sign-off's benches) stays small, so a job that missed the grandchild (near 0.1 s)
# or counted it twice (over 2 s) falls outside the bounds
BURN = "import time\nt = time.process_time()\nwhile time.process_time() - t < 1.0: pass\n"


def test_a_job_counts_the_cpu_of_what_it_waited_for(tmp_path):
    # the bench's ngspice runs are its children, so the burn runs one level down
    script = (f"import subprocess, sys\nsubprocess.run([sys.executable, '-c', {BURN!r}])\n"
              "print('x = 1')")
    run = crossings.Job("ss_cold", "cmp", "cmp", tmp_path / "run", [sys.executable, "-c", script])
    returncode, cpu, stdout, stderr = crossings.run_job(run)
    assert returncode == 0 and stdout == "x = 1\n"
    assert 1.0 < cpu < 1.6


def test_a_command_bench_sees_the_crossing(tmp_path):
    env = crossings.crossing_environment("ff_hot_low", ["cmp", "ref_div"], tmp_path, {"duty_in": 60})
    settings = kit.CROSSINGS["ff_hot_low"]
    assert env["SIGNOFF_CORNER"] == "ff_hot_low" and env["SIGNOFF_SEED"] == ""
    assert env["SIGNOFF_PROCESS"] == "ff" and float(env["SIGNOFF_VDD"]) == settings["vdd"]
    assert float(env["SIGNOFF_TEMP"]) == settings["temp"] and env["SIGNOFF_RES"] == "low"
    assert env["SIGNOFF_DUTY_IN"] == "60"
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    assert ".temp 105" in header and ".param vdd=1.71" in header
    assert "parameters_fet_ff" in header and "res_low__cap_low" in header
    assert "MC_MM_SWITCH=0" in header
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    assert ".subckt cmp " in netlist and ".subckt ref_div " in netlist
    with pytest.raises(RuntimeError):
        crossings.crossing_environment("ss_cold", ["no_such_cell"], tmp_path)


def test_the_plan_runs_each_duty_and_names_each_folder_once():
    jobs = crossings.plan(list(kit.CROSSINGS), crossings.BLOCKS)
    folders = [j.folder for j in jobs]
    assert len(set(folders)) == len(folders)
    dcc = [j for j in jobs if j.block == "dcc" and j.crossing == "ss_cold"]
    assert sorted(j.params["duty_in"] for j in dcc) == [40, 60]
    assert len(jobs) == len(kit.CROSSINGS) * (len(crossings.BLOCKS) + 1)
    tree = [j for j in jobs if j.block == "tree"]
    assert all(j.folder.is_relative_to(crossings.BUILD) for j in jobs)
    assert all(j.run_folder != j.folder and j.command[-1] == j.crossing for j in tree)
    with pytest.raises(KeyError):
        crossings.plan(["tt_cold"], ["cmp"])


def test_a_sweep_writes_its_record_then_fails_on_a_miss(tmp_path, monkeypatch):
    outputs = {"cmp": "offset_mv = 0.5\nref_error_pct = 0.01\n", "zcal": "zout_pu_ohm = 56\n"}

    def fake(run):
        return 0, 2.0, outputs[run.block], ""

    monkeypatch.setattr(crossings, "run_job", fake)
    record = tmp_path / "record.txt"
    assert crossings.sweep(["ss_cold"], ["cmp"], 1, record, tmp_path) == 0
    assert record.read_text().splitlines()[0] == crossings.FIRST_LINE
    assert record.read_text().rstrip().endswith("none")
    assert crossings.sweep(["ss_cold", "ff_hot_low"], ["cmp", "zcal"], 2, record, tmp_path) == 1
    text = record.read_text()
    misses = text[text.index("Misses and crashes"):]
    for crossing in ("ss_cold", "ff_hot_low"):
        assert f"{crossing} zcal: zout_pu_ohm = 56 against the specification 45 to 55 ohm" in misses
        assert f"{crossing} zcal: no zout_pd_ohm figure" in misses
        assert f"{crossing} zcal: no zpu_timeout figure" in misses
    assert "cmp:" not in misses


# ngspice slots

@pytest.mark.parametrize("slots, threads", [(1, 1), (2, 2), (3, 3), (6, 3)])
def test_the_driver_bench_is_held_to_the_sweep_slots(slots, threads):
    jobs = crossings.plan(["sf", "fs"], crossings.BLOCKS, slots=slots)
    driver = [j for j in jobs if j.block == "driver"]
    assert len(driver) == 2
    for j in driver:
        assert j.command[-2:] == ["--threads", str(threads)] and j.width == threads
    assert all(j.width == 1 and "--threads" not in j.command for j in jobs if j.block != "driver")
    with pytest.raises(ValueError):
        crossings.plan(["sf"], ["cmp"], slots=0)


@pytest.mark.parametrize("slots", [1, 2, 3])
def test_a_sweep_never_runs_more_ngspice_than_its_slots(tmp_path, monkeypatch, slots):
    lock = threading.Lock()
    state = {"busy": 0, "most": 0, "started": []}

    def fake(run):
        with lock:
            state["busy"] += run.width
            state["most"] = max(state["most"], state["busy"])
            state["started"].append((run.crossing, run.name))
        time.sleep(0.02)
        with lock:
            state["busy"] -= run.width
        return 0, 1.0, "offset_mv = 0.5\nref_error_pct = 0.01\n", ""

    monkeypatch.setattr(crossings, "run_job", fake)
    blocks = ["driver", "zcal", "cmp"]
    crossings.sweep(["sf", "fs"], blocks, slots, tmp_path / "record.txt", tmp_path)
    planned = [(j.crossing, j.name) for j in crossings.plan(["sf", "fs"], blocks, tmp_path, slots)]
    assert state["started"] == planned
    assert state["most"] == slots


def test_a_job_wider_than_the_free_slots_waits_its_turn():
    gate = crossings.Slots(2)
    order = []
    narrow = threading.Thread(target=gate.run, args=(0, 1, lambda: time.sleep(0.05)))
    wide = threading.Thread(target=gate.run, args=(1, 2, lambda: order.append(gate.free)))
    narrow.start()
    wide.start()
    narrow.join()
    wide.join()
    assert order == [0] and gate.free == 2


# skewed processes

def test_every_block_is_planned_at_the_skewed_processes():
    jobs = crossings.plan(list(crossings.SKEWED), crossings.BLOCKS)
    assert len(jobs) == 2 * (len(crossings.BLOCKS) + 1)
    for j in jobs:
        if j.block == "tree" or j.block in crossings.MEASURES:
            assert j.crossing in j.command
    for process in crossings.SKEWED:
        assert kit.corner_settings(process)["process"] == process


@pytest.mark.parametrize("process", ["sf", "fs"])
def test_a_command_bench_sees_the_skewed_process(tmp_path, process):
    env = crossings.crossing_environment(process, ["tap_split"], tmp_path)
    assert env["SIGNOFF_PROCESS"] == process and env["SIGNOFF_RES"] == env["SIGNOFF_CAP"] == "nom"
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    assert f"parameters_fet_{process}.spice" in header and f"corners/{process}.spice" in header
    assert "res_typical__cap_typical" in header and ".temp 25" in header
    assert "parameters_fet_tt" not in header


def test_the_skewed_record_names_its_target_and_the_processes(tmp_path, monkeypatch):
    argv = ["--crossing", "sf", "fs", "--jobs", "2", "--record", "doc/runs/crossings_skewed.txt"]
    first = crossings.record_first_line(crossings.SKEWED_RECORD, argv)
    assert first == ("Generated by python3 bench/crossings.py " + " ".join(argv)
                     + ", as make crossings-skewed runs it.")
    monkeypatch.setattr(crossings, "run_job",
                        lambda run: (0, 2.0, "offset_mv = 0.5\nref_error_pct = 0.01\n", ""))
    record = tmp_path / "record.txt"
    assert crossings.sweep(["sf", "fs"], ["cmp"], 2, record, tmp_path, first) == 0
    text = record.read_text()
    assert "skewed process corners" in text
    rows = [line.split() for line in text.splitlines() if line.startswith(("sf  ", "fs  "))]
    assert rows == [["sf", "sf", "1.8", "25", "nom", "nom"], ["fs", "fs", "1.8", "25", "nom", "nom"]]
    plain = tmp_path / "plain.txt"
    crossings.sweep(["ss_cold"], ["cmp"], 1, plain, tmp_path)
    assert "skewed process corners" not in plain.read_text()


# final mux

MUX = {"even_bit_high_pct": 50.2, "even_bit_low_pct": 49.9, "clk_duty_pct": 50.01,
       "clkb_duty_pct": 49.99, "clk_source_duty_pct": 50.8, "clkb_source_duty_pct": 51.6,
       "duty_passes": 3, "cpu_s": 12.0}
MUX_ROW = "against the specification 47 to 53 % (bit_balance)"


def mux_output(*shares, figures=MUX):
    return ("".join(f"even_bit_pct = {share}\n" for share in shares)
            + "".join(f"{k} = {v}\n" for k, v in figures.items()))


def mux_outcome(*shares, figures=MUX):
    run = crossings.Job("ss_cold", "final_mux", "final_mux", kit.ROOT / "build" / "x", ["true"])
    return crossings.assess(run, 0, 12.0, mux_output(*shares, figures=figures), "")


def test_the_final_mux_is_held_to_its_own_locked_row():
    assert crossings.limits_path("final_mux") == kit.ROOT / "signoff" / "final_mux.limits.toml"
    limits = crossings.limits_for("final_mux")
    assert [(name, l.row, l.low, l.high, l.unit, l.source, l.stretch)
            for name, rows in limits.items() for l in rows] \
        == [("even_bit_pct", "bit_balance", 47, 53, "%", "specification", False)]
    assert crossings.limits_path("zcal") == kit.LIMITS


def test_both_shares_inside_the_row_miss_nothing():
    result = mux_outcome(47.0, 53.0)
    assert result.misses == []
    shares = [line for line in result.lines if line.startswith("even_bit_pct ")]
    assert len(shares) == 2 and all(line.endswith("met") for line in shares)


@pytest.mark.parametrize("first, second, outside", [
    (46.9, 50.0, 46.9), (50.0, 46.9, 46.9), (53.1, 50.0, 53.1), (50.0, 53.1, 53.1)])
def test_either_share_outside_the_row_is_a_miss(first, second, outside):
    assert mux_outcome(first, second).misses == [f"even_bit_pct = {outside:g} {MUX_ROW}"]


def test_both_shares_outside_are_two_misses():
    assert mux_outcome(54.0, 46.0).misses == [f"even_bit_pct = 54 {MUX_ROW}",
                                             f"even_bit_pct = 46 {MUX_ROW}"]


@pytest.mark.parametrize("shares, miss", [
    ((), "no even_bit_pct figure"),
    ((50.0,), "even_bit_pct printed 1 times, not 2"),
    ((50.0, 50.0, 50.0), "even_bit_pct printed 3 times, not 2"),
])
def test_the_final_mux_prints_one_share_for_each_polarity(shares, miss):
    assert mux_outcome(*shares).misses == [miss]


@pytest.mark.parametrize("name", ["clk_duty_pct", "clkb_duty_pct", "duty_passes",
                                  "even_bit_high_pct", "even_bit_low_pct"])
def test_the_final_mux_must_print_its_pin_duties_and_passes(name):
    figures = {k: v for k, v in MUX.items() if k != name}
    assert mux_outcome(50.0, 50.0, figures=figures).misses == [f"no {name} figure"]


def test_the_plan_runs_the_final_mux_last_at_every_crossing():
    assert crossings.BLOCKS[-1] == "final_mux"
    jobs = crossings.plan(list(kit.CROSSINGS), ["final_mux"])
    assert [j.crossing for j in jobs] == list(kit.CROSSINGS)
    for j in jobs:
        assert j.command == ["python3", "bench/final_mux_tb.py"]
        assert j.minutes == 5 and j.params == {} and j.run_folder is None
        assert j.folder == crossings.BUILD / j.crossing / "final_mux"
    assert crossings.plan(list(kit.CROSSINGS), crossings.BLOCKS)[-len(jobs):] == jobs


def test_the_final_mux_sees_its_schematic_at_a_crossing(tmp_path):
    entry = crossings.bench_entry("final_mux")
    env = crossings.crossing_environment("ss_passives_low", entry["cell"], tmp_path)
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    assert netlist.count(".subckt ") == 1
    assert (kit.ROOT / "spice" / "final_mux.spice").read_text() in netlist
    assert env["SIGNOFF_CORNER"] == "ss_passives_low" and env["SIGNOFF_RES"] == "low"


def test_a_record_of_its_own_names_the_command_that_wrote_it(tmp_path, monkeypatch):
    argv = ["--block", "final_mux", "--jobs", "1", "--record", "doc/runs/crossings_final_mux.txt"]
    first = crossings.record_first_line(argv[-1], argv)
    assert first == "Generated by python3 bench/crossings.py " + " ".join(argv)
    assert crossings.record_first_line(crossings.RECORD, ["--jobs", "8"]) == \
        "Generated by python3 bench/crossings.py --jobs 8, as make crossings runs it."

    monkeypatch.setattr(crossings, "run_job", lambda run: (0, 12.0, mux_output(50.0, 46.5), ""))
    record = tmp_path / "record.txt"
    assert crossings.sweep(["ss_cold"], ["final_mux"], 1, record, tmp_path, first) == 1
    text = record.read_text()
    assert text.splitlines()[0] == first
    assert "schematic" in text and "Not run in this sweep: tree, driver, dcc, zcal, clocks, cmp." in text
    assert text.rstrip().endswith(f"ss_cold final_mux: even_bit_pct = 46.5 {MUX_ROW}")


# crossings

def test_every_crossing_lies_inside_the_specification_ranges():
    vdds = [c["vdd"] for c in kit.CORNERS.values()]
    temps = [c["temp"] for c in kit.CORNERS.values()]
    assert (min(vdds), max(vdds)) == (pytest.approx(1.8 * 0.95), pytest.approx(1.8 * 1.05))
    assert (min(temps), max(temps)) == (-40, 105)
    for name, c in kit.CROSSINGS.items():
        assert min(vdds) <= c["vdd"] <= max(vdds), name
        assert min(temps) <= c["temp"] <= max(temps), name
        if c["process"] in ("sf", "fs"):
            assert (c["vdd"], c["temp"], c["res"], c["cap"]) == (1.8, 25, "nom", "nom"), name
        else:
            assert c["process"] in ("ss", "ff") and c["res"] == c["cap"] in ("high", "low"), name
        assert c not in kit.CORNERS.values(), name
        assert name not in kit.CORNERS
