import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import flow_tb  # noqa: E402

RULE = "=" * 74
DASH = "-" * 74


def report(bodies):
    text = ""
    for title, body in bodies.items():
        text += f"\n{RULE}\nfinish {title}\n{DASH}\n{body}\n"
    return text


def hold_paths(*slacks):
    body = ""
    for slack in slacks:
        state = "VIOLATED" if slack < 0 else "MET"
        body += (f"Startpoint: a\nEndpoint: b\nPath Type: min\nCorner: fast\n"
                 f"                                  {slack:.2f}   slack ({state})\n\n\n")
    return body


def finish_report(setup="0.96", hold=(0.47, 0.12)):
    text = report({"report_wns": "wns max 0.00", "report_worst_slack": f"worst slack max {setup}"})
    text += f"\n{RULE}\nfinish report_checks -path_delay min\n{DASH}\n{hold_paths(*hold)}"
    text += f"\n{RULE}\nfinish report_checks -path_delay max\n{DASH}\n{hold_paths(2.0)}"
    return text


def route_log(*counts, done=True):
    text = "detailed_route -output_drc x.rpt\n"
    for count in counts:
        text += f"    Completing 100% with {count} violations.\n[INFO DRT-0199]   Number of violations = {count}.\n"
    if done:
        text += "[INFO DRT-0198] Complete detail routing.\nTotal wire length = 31892 um.\n"
    return text


def drc_entries(count):
    return "".join(f"violation type: Short\n\tsrcs: net{n} net{n + 1}\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
                   for n in range(count))


INTERFACE = {
    "worst_setup slow": "0.9612 split.d[5]$_DFF_PN0_/Q d[5]",
    "worst_hold slow": "0.3305 regs.rdata[2]$_DFF_PN0_/Q bus_rdata[2]",
    "worst_setup fast": "2.4418 regs.mode$_DFF_PN0_/Q zsel",
    "worst_hold fast": "0.1187 rst_n reset78.held$_DFF_PN0_/RESET_B",
    "d_latest slow": "2.1734 d[7]",
    "d_earliest fast": "0.4312 d[12]",
    "unconstrained_endpoints": "0",
    "input_setup slow word": "4.3780",
    "input_hold slow word": "-1.2065",
    "input_setup slow bus": "7.0378",
    "input_hold slow bus": "-1.1632",
    "input_setup slow rst_n": "7.6771",
    "input_hold slow rst_n": "-0.1116",
    "output_latest slow bus_rdata": "3.0729",
    "output_earliest slow bus_rdata": "1.5752",
    "output_latest slow static": "5.0276",
    "output_earliest slow static": "1.5495",
    "input_setup fast word": "1.8206",
    "input_hold fast word": "-0.1083",
    "input_setup fast bus": "2.7386",
    "input_hold fast bus": "-0.1092",
    "input_setup fast rst_n": "3.3762",
    "input_hold fast rst_n": "-0.0743",
    "output_latest fast bus_rdata": "1.4854",
    "output_earliest fast bus_rdata": "0.2911",
    "output_latest fast static": "2.1217",
    "output_earliest fast static": "0.2797",
    "ck78_insertion slow": "1.3628",
    "ck78_insertion fast": "0.7224",
}


def interface_report(changes=None, endpoints=()):
    items = dict(INTERFACE)
    items["unconstrained_endpoints"] = str(len(endpoints))
    items.update(changes or {})
    lines = [f"{key} {value}" for key, value in items.items() if value is not None]
    lines[7:7] = [f"unconstrained_endpoint {name}" for name in endpoints]
    return "\n".join(lines) + "\n"


def test_setup_slack_known_answer_and_sign():
    assert flow_tb.setup_slack(finish_report(setup="0.96")) == pytest.approx(0.96)
    assert flow_tb.setup_slack(finish_report(setup="-0.31")) == pytest.approx(-0.31)


def test_setup_slack_reads_its_own_section():
    text = finish_report(setup="1.50").replace("wns max 0.00", "worst slack max -9.00")
    assert flow_tb.setup_slack(text) == pytest.approx(1.50)


def test_hold_slack_is_the_least_in_either_order():
    assert flow_tb.hold_slack(finish_report(hold=(0.47, 0.12))) == pytest.approx(0.12)
    assert flow_tb.hold_slack(finish_report(hold=(0.12, 0.47))) == pytest.approx(0.12)
    assert flow_tb.hold_slack(finish_report(hold=(0.18, -0.05, 0.30))) == pytest.approx(-0.05)


def test_hold_slack_ignores_setup_paths():
    assert flow_tb.hold_slack(finish_report(hold=(0.8,))) == pytest.approx(0.8)


def test_missing_sections_fail():
    with pytest.raises(flow_tb.ReportError, match="report_worst_slack"):
        flow_tb.setup_slack(report({"report_wns": "wns max 0.00"}))
    with pytest.raises(flow_tb.ReportError, match="path_delay min"):
        flow_tb.hold_slack(report({"report_worst_slack": "worst slack max 0.96"}))
    with pytest.raises(flow_tb.ReportError):
        flow_tb.setup_slack("")


def test_garbled_lines_fail():
    with pytest.raises(flow_tb.ReportError, match="not a number"):
        flow_tb.setup_slack(finish_report(setup="n/a"))
    with pytest.raises(flow_tb.ReportError):
        flow_tb.setup_slack(finish_report().replace("worst slack max", "worst slack"))
    with pytest.raises(flow_tb.ReportError, match="does not parse"):
        flow_tb.hold_slack(finish_report().replace("0.12   slack (MET)", "slack (MET)"))
    with pytest.raises(flow_tb.ReportError, match="marked"):
        flow_tb.hold_slack(finish_report().replace("0.12   slack (MET)", "-0.12   slack (MET)"))
    with pytest.raises(flow_tb.ReportError, match="no path"):
        flow_tb.hold_slack(report({"report_checks -path_delay min": "nothing"}))


def test_route_violations_take_the_last_iteration():
    assert flow_tb.route_violations(route_log(634, 199, 3, 0), "") == 0
    assert flow_tb.route_violations(route_log(0, 2), drc_entries(2)) == 2
    assert flow_tb.route_violations(route_log(2, 0), "") == 0


def test_route_violations_need_a_finished_route_and_a_matching_report():
    with pytest.raises(flow_tb.ReportError, match="did not complete"):
        flow_tb.route_violations(route_log(5, done=False), drc_entries(5))
    with pytest.raises(flow_tb.ReportError, match="lists 1"):
        flow_tb.route_violations(route_log(2), drc_entries(1))
    with pytest.raises(flow_tb.ReportError, match="no violation count"):
        flow_tb.route_violations(route_log(), "")
    with pytest.raises(flow_tb.ReportError, match="whole number"):
        flow_tb.route_violations(route_log("many"), "")


def test_both_corners_must_be_read():
    both = "read_liberty -corner slow s.lib\nread_liberty -corner fast f.lib\n"
    flow_tb.check_corners(both)
    with pytest.raises(flow_tb.ReportError, match="fast"):
        flow_tb.check_corners("read_liberty -corner slow s.lib\n")


def write_run(work, finish, log, drc, interface=None):
    reports = work / "reports" / flow_tb.STAGE_FOLDER
    logs = work / "logs" / flow_tb.STAGE_FOLDER
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (logs / "6_report.log").write_text("read_liberty -corner slow s.lib\nread_liberty -corner fast f.lib\n")
    if finish is not None:
        (reports / "6_finish.rpt").write_text(finish)
    (logs / "5_2_route.log").write_text(log)
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    if interface is not None:
        (reports / "6_interface.rpt").write_text(interface)


def test_read_results_of_a_run(tmp_path):
    write_run(tmp_path, finish_report(setup="0.96", hold=(0.47, 0.12)), route_log(3, 0), "",
              interface_report({"worst_hold fast": "0.1187 rst_n reset78.held$_DFF_PN0_/RESET_B"}))
    figures, lines = flow_tb.read_results(tmp_path)
    assert {name: figures[name] for name in ("setup_slack_ns", "hold_slack_ns", "route_violations")} == \
        pytest.approx({"setup_slack_ns": 0.96, "hold_slack_ns": 0.12, "route_violations": 0})
    assert figures["d_latest_slow_ns"] == pytest.approx(2.1734)
    assert "worst setup path: slow split.d[5]$_DFF_PN0_/Q -> d[5], slack 0.96 ns" in lines


def test_missing_reports_fail(tmp_path):
    write_run(tmp_path / "a", None, route_log(0), "", interface_report())
    with pytest.raises(flow_tb.ReportError, match="6_finish.rpt"):
        flow_tb.read_results(tmp_path / "a")
    write_run(tmp_path / "b", finish_report(), route_log(0), None, interface_report())
    with pytest.raises(flow_tb.ReportError, match="5_route_drc.rpt"):
        flow_tb.read_results(tmp_path / "b")
    write_run(tmp_path / "c", finish_report(setup="0.96", hold=(0.12,)), route_log(0), "")
    with pytest.raises(flow_tb.ReportError, match="6_interface.rpt"):
        flow_tb.read_results(tmp_path / "c")


def test_interface_known_answers():
    interface = flow_tb.parse_interface(interface_report())
    figures = flow_tb.interface_figures(interface)
    assert figures["d_latest_slow_ns"] == pytest.approx(2.1734)
    assert figures["d_earliest_fast_ns"] == pytest.approx(0.4312)
    assert figures["unconstrained_endpoints"] == 0
    assert figures["ck78_insertion_slow_ns"] == pytest.approx(1.3628)
    assert figures["ck78_insertion_fast_ns"] == pytest.approx(0.7224)
    assert figures["word_setup_slow_ns"] == pytest.approx(4.378)
    assert figures["word_setup_fast_ns"] == pytest.approx(1.8206)
    assert figures["word_hold_slow_ns"] == pytest.approx(-1.2065)
    assert figures["bus_hold_fast_ns"] == pytest.approx(-0.1092)
    assert figures["rst_n_setup_slow_ns"] == pytest.approx(7.6771)
    assert figures["rst_n_setup_fast_ns"] == pytest.approx(3.3762)
    assert figures["bus_rdata_latest_slow_ns"] == pytest.approx(3.0729)
    assert figures["bus_rdata_earliest_fast_ns"] == pytest.approx(0.2911)
    assert figures["static_outputs_latest_fast_ns"] == pytest.approx(2.1217)
    assert figures["static_outputs_earliest_slow_ns"] == pytest.approx(1.5495)
    assert len(figures) == 5 + 2 * (3 * 2 + 2 * 2)
    lines = flow_tb.interface_lines(interface)
    assert lines == ["worst setup path: slow split.d[5]$_DFF_PN0_/Q -> d[5], slack 0.96 ns",
                     "worst hold path: fast rst_n -> reset78.held$_DFF_PN0_/RESET_B, slack 0.12 ns",
                     "d latest at slow: d[7]", "d earliest at fast: d[12]"]


def test_figure_names_are_whole_lower_case_words():
    figures = flow_tb.interface_figures(flow_tb.parse_interface(interface_report()))
    for name in figures:
        assert re.fullmatch(r"[a-z0-9]+(_[a-z0-9]+)*", name), name
    for line in flow_tb.interface_lines(flow_tb.parse_interface(interface_report(endpoints=["a/D"]))):
        assert not re.match(r"^\S+ = ", line), line


def test_worst_path_in_either_order():
    slow_worse = flow_tb.parse_interface(interface_report({"worst_setup slow": "-0.2100 a/Q d[1]",
                                                           "worst_setup fast": "0.5000 b/Q d[2]",
                                                           "worst_hold slow": "0.0400 c/Q e/D",
                                                           "worst_hold fast": "0.0900 f/Q g/D"}))
    assert flow_tb.worst_path(slow_worse, "setup") == ("slow", -0.21, "a/Q", "d[1]")
    assert flow_tb.worst_path(slow_worse, "hold") == ("slow", 0.04, "c/Q", "e/D")
    fast_worse = flow_tb.parse_interface(interface_report({"worst_setup slow": "0.5000 b/Q d[2]",
                                                           "worst_setup fast": "-0.2100 a/Q d[1]",
                                                           "worst_hold slow": "0.0900 f/Q g/D",
                                                           "worst_hold fast": "0.0400 c/Q e/D"}))
    assert flow_tb.worst_path(fast_worse, "setup") == ("fast", -0.21, "a/Q", "d[1]")
    assert flow_tb.worst_path(fast_worse, "hold") == ("fast", 0.04, "c/Q", "e/D")


def test_interface_must_agree_with_the_finish_report():
    interface = flow_tb.parse_interface(interface_report())
    flow_tb.check_agreement({"setup_slack_ns": 0.96, "hold_slack_ns": 0.12}, interface)
    with pytest.raises(flow_tb.ReportError, match="setup"):
        flow_tb.check_agreement({"setup_slack_ns": 0.48, "hold_slack_ns": 0.12}, interface)
    with pytest.raises(flow_tb.ReportError, match="setup"):
        flow_tb.check_agreement({"setup_slack_ns": -0.96, "hold_slack_ns": 0.12}, interface)
    with pytest.raises(flow_tb.ReportError, match="setup"):
        flow_tb.check_agreement({"setup_slack_ns": 2.44, "hold_slack_ns": 0.12}, interface)
    with pytest.raises(flow_tb.ReportError, match="hold"):
        flow_tb.check_agreement({"setup_slack_ns": 0.96, "hold_slack_ns": 0.33}, interface)


def test_interface_missing_items_fail():
    with pytest.raises(flow_tb.ReportError, match="no ck78_insertion"):
        flow_tb.parse_interface(interface_report({"ck78_insertion slow": None, "ck78_insertion fast": None}))
    with pytest.raises(flow_tb.ReportError, match="no worst_setup fast"):
        flow_tb.parse_interface(interface_report({"worst_setup fast": None}))
    with pytest.raises(flow_tb.ReportError, match="no input_hold fast rst_n"):
        flow_tb.parse_interface(interface_report({"input_hold fast rst_n": None}))
    with pytest.raises(flow_tb.ReportError, match="no d_earliest fast"):
        flow_tb.parse_interface(interface_report({"d_earliest fast": None}))
    with pytest.raises(flow_tb.ReportError, match="d_latest fast is no item"):
        flow_tb.parse_interface(interface_report({"d_latest slow": None, "d_latest fast": "2.1734 d[7]"}))
    with pytest.raises(flow_tb.ReportError, match="no unconstrained_endpoints"):
        flow_tb.parse_interface(interface_report({"unconstrained_endpoints": None}))
    with pytest.raises(flow_tb.ReportError, match="newline"):
        flow_tb.parse_interface(interface_report().rstrip("\n"))
    with pytest.raises(flow_tb.ReportError):
        flow_tb.parse_interface("")


def test_interface_garbled_lines_fail():
    garbled = {
        "worst_setup slow": "n/a split.d[5]$_DFF_PN0_/Q d[5]",
        "d_latest slow": "2.1734",
        "d_earliest fast": "0.4312 d[16]",
        "input_setup slow word": "nan",
        "output_latest slow static": "5.0276 ns",
        "ck78_insertion fast": "7e-1",
        "unconstrained_endpoints": "-1",
    }
    for key, value in garbled.items():
        with pytest.raises(flow_tb.ReportError):
            flow_tb.parse_interface(interface_report({key: value}))
    with pytest.raises(flow_tb.ReportError, match="unknown corner"):
        flow_tb.parse_interface(interface_report().replace("ck78_insertion fast", "ck78_insertion typical"))
    with pytest.raises(flow_tb.ReportError, match="unknown input group"):
        flow_tb.parse_interface(interface_report().replace("input_hold fast bus ", "input_hold fast bus_we "))
    with pytest.raises(flow_tb.ReportError, match="unknown line"):
        flow_tb.parse_interface(interface_report() + "worst_recovery slow 1.0000 a b\n")
    with pytest.raises(flow_tb.ReportError):
        flow_tb.parse_interface(interface_report().replace("d_latest slow 2.1734", "d_latest slow  2.1734"))
    with pytest.raises(flow_tb.ReportError):
        flow_tb.parse_interface(interface_report().replace("\nck78_insertion slow", "\n\nck78_insertion slow"))
    with pytest.raises(flow_tb.ReportError, match="no item"):
        flow_tb.parse_interface(interface_report({"d_latest fast": "2.1734 d[7]"}))


def test_interface_repeated_items_fail():
    with pytest.raises(flow_tb.ReportError, match="repeats"):
        flow_tb.parse_interface(interface_report() + "ck78_insertion slow 1.3628\n")
    with pytest.raises(flow_tb.ReportError, match="repeats"):
        flow_tb.parse_interface(interface_report() + "worst_hold fast 0.5000 a/Q b/D\n")
    with pytest.raises(flow_tb.ReportError, match="twice"):
        flow_tb.parse_interface(interface_report(endpoints=["a/D", "a/D"]))


def test_unconstrained_endpoints_are_counted_and_listed():
    interface = flow_tb.parse_interface(interface_report(endpoints=["zcal_sync.first$_DFF_PN0_/D", "b/D"]))
    assert flow_tb.interface_figures(interface)["unconstrained_endpoints"] == 2
    assert "unconstrained endpoint: zcal_sync.first$_DFF_PN0_/D" in flow_tb.interface_lines(interface)
    with pytest.raises(flow_tb.ReportError, match="3 unconstrained endpoints counted, 2 listed"):
        flow_tb.parse_interface(interface_report({"unconstrained_endpoints": "3"}, endpoints=["a/D", "b/D"]))
    with pytest.raises(flow_tb.ReportError, match="0 unconstrained endpoints counted, 1 listed"):
        flow_tb.parse_interface(interface_report(endpoints=["a/D"]).replace("unconstrained_endpoints 1",
                                                                            "unconstrained_endpoints 0"))


def bench(*arguments, environment=None):
    return subprocess.run([sys.executable, str(flow_tb.ROOT / "bench" / "flow_tb.py"), *arguments],
                          env=environment, capture_output=True, text=True)


def test_bench_fails_on_unconstrained_endpoints_after_printing(tmp_path):
    write_run(tmp_path, finish_report(setup="0.96", hold=(0.12,)), route_log(0), "",
              interface_report(endpoints=["zcal_sync.first$_DFF_PN0_/D"]))
    result = bench("--read-only", "--work", str(tmp_path))
    assert result.returncode != 0
    assert "1 unconstrained endpoints" in result.stderr
    assert "unconstrained_endpoints = 1\n" in result.stdout
    assert "setup_slack_ns = 0.96\n" in result.stdout
    assert "unconstrained endpoint: zcal_sync.first$_DFF_PN0_/D\n" in result.stdout


def test_bench_prints_every_figure_of_a_clean_run(tmp_path):
    write_run(tmp_path, finish_report(setup="0.96", hold=(0.12,)), route_log(0), "", interface_report())
    result = bench("--read-only", "--work", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert len(figures) == 3 + 5 + 2 * (3 * 2 + 2 * 2)
    assert figures["word_setup_fast_ns"] == "1.8206"
    assert figures["route_violations"] == "0"


def test_bench_fails_on_a_garbled_interface_report(tmp_path):
    write_run(tmp_path, finish_report(setup="0.96", hold=(0.12,)), route_log(0), "",
              interface_report({"d_latest slow": "late d[7]"}))
    result = bench("--read-only", "--work", str(tmp_path))
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert " = " not in result.stdout


def test_clear_work_removes_an_earlier_run(tmp_path):
    work = tmp_path / "flow"
    write_run(work, finish_report(), route_log(0), "", interface_report())
    (work / "flow.log").write_text("old")
    flow_tb.clear_work(work)
    assert not work.exists()
    flow_tb.clear_work(work)


def test_clear_work_keeps_foreign_folders(tmp_path):
    (tmp_path / "notes.txt").write_text("keep")
    (tmp_path / "results").mkdir()
    with pytest.raises(SystemExit, match="notes.txt"):
        flow_tb.clear_work(tmp_path)
    assert (tmp_path / "notes.txt").is_file()
    with pytest.raises(SystemExit):
        flow_tb.clear_work(flow_tb.ROOT)
    with pytest.raises(SystemExit):
        flow_tb.clear_work(tmp_path / "notes.txt")


def test_run_flow_starts_from_an_empty_work_folder(tmp_path, monkeypatch):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n\tls -A $(WORK_HOME) > $(WORK_HOME)/../seen\n")
    work = tmp_path / "work"
    write_run(work, finish_report(), route_log(0), "", interface_report())
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    flow_tb.run_flow(work, 2)
    assert (tmp_path / "seen").read_text().split() == ["flow.log"]
    assert not (work / "reports").exists()


def test_run_flow_names_the_signal_that_killed_make(tmp_path, monkeypatch):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n\ttrue\n")
    stand_ins = tmp_path / "bin"
    stand_ins.mkdir()
    (stand_ins / "make").write_text("#!/bin/sh\nkill -KILL $$\n")
    (stand_ins / "make").chmod(0o755)
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("PATH", f"{stand_ins}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SystemExit, match=r"^flow: make was killed by signal 9 \(SIGKILL\), log in "):
        flow_tb.run_flow(tmp_path / "work", 2)


def test_run_flow_gives_the_exit_status_of_make(tmp_path, monkeypatch):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n\texit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    with pytest.raises(SystemExit, match=r"^flow: make exited with 2, log in "):
        flow_tb.run_flow(tmp_path / "work", 2)


def test_bench_fails_without_a_flow(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(flow_tb.ROOT / "bench" / "flow_tb.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr


def test_bench_fails_on_a_run_without_reports(tmp_path):
    result = subprocess.run([sys.executable, str(flow_tb.ROOT / "bench" / "flow_tb.py"),
                             "--read-only", "--work", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr


STATIC_OUTPUTS = ["zsel", "zselb", "zpub[0]", "zpd[0]", "dcc[0]", "sel[0]", "selb[0]", "drv_en", "busy"]
SMALL_SOURCE_LATENCY = 0.3

SMALL_CONSTRAINTS = """\
create_clock -name ck156 -period 6.4 [get_ports ck156]
create_clock -name ck78 -period 12.8 [get_ports ck78]
set_clock_latency -source 0.3 [get_clocks ck78]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set reference [get_pins word_flop/CLK]
set inputs [get_ports {word[*] bus_addr[*] bus_wdata[*] bus_we rst_n}]
set outputs [get_ports {bus_rdata[*] zsel zselb zpub[*] zpd[*] dcc[*] sel[*] selb[*] drv_en busy}]
set_input_delay -clock ck78 -reference_pin $reference -max 3.1 $inputs
set_input_delay -clock ck78 -reference_pin $reference -min 0.4 $inputs
set_output_delay -clock ck78 -reference_pin $reference -max 2.9 $outputs
set_output_delay -clock ck78 -reference_pin $reference -min -0.3 $outputs
set_output_delay -clock ck156 -clock_fall -max 0.7 [get_ports {d[*]}]
set_output_delay -clock ck156 -clock_fall -min -3.5 [get_ports {d[*]}]
"""

# the same quantities by another road: the flops' own setup and hold, the arrivals
# at the outputs and the slacks at d
SMALL_CHECKS = """\
proc ns {seconds} { return [sta::time_sta_ui $seconds] }
foreach corner {slow fast} {
    foreach {group pattern} {word {word[*]} bus {bus_addr[*] bus_wdata[*] bus_we}} {
        foreach side {max min} {
            foreach end [find_timing_paths -from [get_ports $pattern] -path_delay $side -corner $corner \\
                    -group_path_count 100 -endpoint_path_count 2] {
                puts "check margin $side $corner $group [ns [$end margin]]"
            }
        }
    }
    foreach {group pattern} {
            bus_rdata {bus_rdata[*]}
            static {zsel zselb zpub[*] zpd[*] dcc[*] sel[*] selb[*] drv_en busy}} {
        foreach side {max min} {
            foreach end [find_timing_paths -to [get_ports $pattern] -path_delay $side -corner $corner \\
                    -group_path_count 100 -endpoint_path_count 2] {
                puts "check arrival $side $corner $group [ns [$end data_arrival_time]]"
            }
        }
    }
    puts "check worst max $corner [worst_slack -max -corner $corner]"
    puts "check worst min $corner [worst_slack -min -corner $corner]"
}
foreach {side corner} {max slow min fast} {
    foreach end [find_timing_paths -to [get_ports {d[*]}] -path_delay $side -corner $corner \\
            -group_path_count 100 -endpoint_path_count 2] {
        puts "check d $side $corner [ns [$end slack]]"
    }
}
puts "checks done"
"""


def small_netlist():
    flops = [("word_flop", "ck78", "word[0]", "bus_rdata[0]"), ("cmp_flop", "ck78", "cmp_zcal", "cmp_q")]
    flops += [(f"static_flop{n}", "ck78", "bus_addr[0]" if n == 0 else "bus_we", name)
              for n, name in enumerate(STATIC_OUTPUTS)]
    flops += [(f"d_flop{n}", "ck156", f"d[{n}]", f"d[{n}]") for n in range(16)]
    cells = "".join(f"  sky130_fd_sc_hd__dfrtp_1 {name} (.CLK({clock}), .D({data}), .RESET_B(rst_n), .Q({out}));\n"
                    for name, clock, data, out in flops)
    return ("module tx_logic (ck78, ck156, rst_n, word, bus_addr, bus_wdata, bus_we, cmp_zcal, bus_rdata,\n"
            "    zsel, zselb, zpub, zpd, dcc, sel, selb, drv_en, busy, d);\n"
            "  input ck78, ck156, rst_n, bus_we, cmp_zcal;\n"
            "  input [0:0] word, bus_addr, bus_wdata;\n"
            "  output zsel, zselb, drv_en, busy;\n"
            "  output [0:0] bus_rdata, zpub, zpd, dcc, sel, selb;\n"
            "  output [15:0] d;\n"
            "  wire cmp_q;\n" + cells + "endmodule\n")


def run_small_design(folder, constraints=SMALL_CONSTRAINTS):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    lef = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "lef"
    (folder / "small.v").write_text(small_netlist())
    (folder / "small.sdc").write_text(constraints)
    (folder / "checks.tcl").write_text(SMALL_CHECKS)
    (folder / "run.tcl").write_text(f"""\
define_corners slow fast
read_liberty -corner slow {pdk}/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast {pdk}/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_lef {lef}/sky130_fd_sc_hd.tlef
read_lef {lef}/sky130_fd_sc_hd_merged.lef
read_verilog {folder}/small.v
link_design tx_logic
read_sdc {folder}/small.sdc
set_propagated_clock [all_clocks]
set ::env(REPORTS_DIR) {folder}
source {flow_tb.ROOT}/flow/report.tcl
source {folder}/checks.tcl
""")
    # the script's -exit ends the run and no input is open, so no wall-clock limit is set
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(folder / "run.tcl")],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


def small_design_results(folder):
    result = run_small_design(folder)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "checks done" in result.stdout.splitlines(), "openroad stopped before its last check"
    checks = {}
    for line in result.stdout.splitlines():
        if line.startswith("check "):
            *key, value = line.split()[1:]
            checks.setdefault(tuple(key), []).append(float(value))
    assert checks, "openroad printed no check"
    return (folder / "6_interface.rpt").read_text(), checks


@pytest.mark.parametrize("script, message", [("exit 1", "assert 1 == 0"),
                                             ("echo Warning: nothing read", "last check"),
                                             ("echo checks done", "no check")])
def test_small_design_fails_when_openroad_fails_or_prints_no_result(tmp_path, monkeypatch, script, message):
    stand_ins = tmp_path / "bin"
    stand_ins.mkdir()
    (stand_ins / "openroad").write_text(f"#!/bin/sh\n{script}\n")
    (stand_ins / "openroad").chmod(0o755)
    monkeypatch.setenv("PATH", f"{stand_ins}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(AssertionError, match=message):
        small_design_results(tmp_path)


def test_report_tcl_known_answers_on_a_small_design(tmp_path):
    report, checks = small_design_results(tmp_path)
    interface = flow_tb.parse_interface(report)
    assert interface["unconstrained"] == ["cmp_flop/D"]
    for corner in flow_tb.CORNERS:
        for group in ("word", "bus"):
            setup = max(checks[("margin", "max", corner, group)]) + 0.2
            hold = max(checks[("margin", "min", corner, group)]) + 0.05
            assert interface["inputs"][("setup", corner, group)] == pytest.approx(setup, abs=1e-4)
            assert interface["inputs"][("hold", corner, group)] == pytest.approx(hold, abs=1e-4)
        for group in flow_tb.OUTPUT_GROUPS:
            latest = max(checks[("arrival", "max", corner, group)]) - SMALL_SOURCE_LATENCY + 0.2
            earliest = min(checks[("arrival", "min", corner, group)]) - SMALL_SOURCE_LATENCY - 0.05
            assert interface["outputs"][("latest", corner, group)] == pytest.approx(latest, abs=1e-4)
            assert interface["outputs"][("earliest", corner, group)] == pytest.approx(earliest, abs=1e-4)
        assert interface["insertion"][corner] == pytest.approx(SMALL_SOURCE_LATENCY, abs=1e-4)
        for check, side in (("setup", "max"), ("hold", "min")):
            assert interface["paths"][(check, corner)][0] == \
                pytest.approx(checks[("worst", side, corner)][0], abs=1e-4)
    # d is due by the falling edge less 0.7 ns and the setup uncertainty, and holds
    # until 3.5 ns after the falling edge before, plus the hold uncertainty
    assert interface["d_latest"][0] == pytest.approx(2.3 - min(checks[("d", "max", "slow")]), abs=1e-4)
    assert interface["d_earliest"][0] == pytest.approx(0.35 + min(checks[("d", "min", "fast")]), abs=1e-4)
    assert 0.1 < interface["d_earliest"][0] < interface["d_latest"][0] < 1.5
    assert interface["inputs"][("setup", "slow", "word")] > interface["inputs"][("setup", "fast", "word")] > 0.2


def test_report_tcl_fails_without_a_timed_path(tmp_path):
    untimed_d = "\n".join(line for line in SMALL_CONSTRAINTS.splitlines() if "-clock ck156" not in line) + "\n"
    result = run_small_design(tmp_path, untimed_d)
    assert result.returncode != 0
    assert "no max path to d[" in result.stdout + result.stderr
    assert not (tmp_path / "6_interface.rpt").exists()
