import os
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


def write_run(work, finish, log, drc):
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


def test_read_results_of_a_run(tmp_path):
    write_run(tmp_path, finish_report(setup="0.96", hold=(0.47, 0.12)), route_log(3, 0), "")
    assert flow_tb.read_results(tmp_path) == pytest.approx(
        {"setup_slack_ns": 0.96, "hold_slack_ns": 0.12, "route_violations": 0})


def test_missing_reports_fail(tmp_path):
    write_run(tmp_path / "a", None, route_log(0), "")
    with pytest.raises(flow_tb.ReportError, match="6_finish.rpt"):
        flow_tb.read_results(tmp_path / "a")
    write_run(tmp_path / "b", finish_report(), route_log(0), None)
    with pytest.raises(flow_tb.ReportError, match="5_route_drc.rpt"):
        flow_tb.read_results(tmp_path / "b")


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
