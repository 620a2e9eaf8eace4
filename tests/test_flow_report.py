import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "scripts" / "flow_report.py"
SPEC = importlib.util.spec_from_file_location("flow_report", SCRIPT)
flow_report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_report)


def case(name):
    return (CASES / name).read_text()


def finished_flow(tmp_path, route="flow_route.log", drc=None, slow="flow_corner_slow.rpt",
                  fast="flow_corner_fast.rpt"):
    print(f"building a finished flow from {route}, {drc or 'an empty DRC report'}, {slow} and {fast}")
    logs = tmp_path / "logs" / flow_report.RUN
    reports = tmp_path / "reports" / flow_report.RUN
    results = tmp_path / "results" / flow_report.RUN
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.log")
    (reports / "5_route_drc.rpt").write_text(case(drc) if drc else "")
    for corner, name in (("slow", slow), ("fast", fast)):
        if name:
            shutil.copy(CASES / name, reports / f"corner_{corner}.rpt")
    (results / "6_final.odb").write_bytes(b"")
    (results / "6_final.spef").write_text("")
    return tmp_path


def run_report(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)


def reverse_paths(report):
    head, *paths = report.split("Startpoint:")
    return head + "".join("Startpoint:" + path for path in reversed(paths))


def test_finished_flow_gives_all_five_figures(tmp_path):
    result = run_report(finished_flow(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 40.059",
        "hold_slack_slow_ns = 0.631",
        "setup_slack_fast_ns = 40.107",
        "hold_slack_fast_ns = -0.052",
    ]


def test_route_count_is_the_last_iteration():
    assert flow_report.route_violations(case("flow_route.log"), "") == 0
    assert flow_report.route_violations(case("flow_route_left.log"), case("flow_route_drc.rpt")) == 2


def test_route_count_must_match_the_drc_report():
    with pytest.raises(flow_report.FlowError, match="DRC report lists 2"):
        flow_report.route_violations(case("flow_route.log"), case("flow_route_drc.rpt"))


def test_route_log_without_a_count_fails():
    log = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = none.")
    with pytest.raises(flow_report.FlowError, match="does not parse"):
        flow_report.route_violations(log, "")
    with pytest.raises(flow_report.FlowError, match="no violation count"):
        flow_report.route_violations("[INFO DRT-0194] Start detail routing.\n", "")


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_slack_in_either_order(order):
    report = case("flow_corner_fast.rpt")
    if order == "reversed":
        report = reverse_paths(report)
    print(f"reading the fast report with its paths {order}")
    assert flow_report.worst_slacks(report, "fast") == ("40.107", "-0.052")


def test_garbled_slack_fails():
    with pytest.raises(flow_report.FlowError, match="cannot read '4O.059"):
        flow_report.worst_slacks(case("flow_corner_garbled.rpt"), "slow")


def test_truncated_report_fails():
    report = case("flow_corner_slow.rpt").replace("end of corner slow\n", "")
    with pytest.raises(flow_report.FlowError, match="not complete"):
        flow_report.worst_slacks(report, "slow")


def test_report_of_the_other_corner_fails():
    with pytest.raises(flow_report.FlowError, match="does not name its corner"):
        flow_report.worst_slacks(case("flow_corner_slow.rpt"), "fast")


def test_report_without_hold_paths_fails():
    head, *paths = case("flow_corner_slow.rpt").split("Startpoint:")
    report = head + "".join("Startpoint:" + path for path in paths if "Path Type: min" not in path)
    with pytest.raises(flow_report.FlowError, match="no hold path"):
        flow_report.worst_slacks(report, "slow")


def test_slack_sign_must_match_its_verdict():
    report = case("flow_corner_slow.rpt").replace("0.631   slack (MET)", "0.631   slack (VIOLATED)")
    with pytest.raises(flow_report.FlowError, match="marked VIOLATED"):
        flow_report.worst_slacks(report, "slow")


def test_missing_corner_report_prints_nothing(tmp_path):
    result = run_report(finished_flow(tmp_path, fast=None))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "corner_fast.rpt" in result.stderr


def test_unfinished_flow_fails(tmp_path):
    work = finished_flow(tmp_path)
    (work / "results" / flow_report.RUN / "6_final.odb").unlink()
    result = run_report(work)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "did not finish" in result.stderr


def test_design_rule_checks_within_limits():
    print("reading the design rule checks of both corners")
    assert flow_report.design_rule_violations(case("flow_corner_slow.rpt"), "slow") == []
    assert flow_report.design_rule_violations(case("flow_corner_fast.rpt"), "fast") == []


@pytest.mark.parametrize("row", ["first", "last"])
def test_design_rule_violator_is_named(row):
    report = case("flow_corner_slow.rpt")
    if row == "first":
        old = "clkbuf_0_clk/A                          1.50    1.00    0.50 (MET)"
        new = "clkbuf_0_clk/A                          1.50    2.00   -0.50 (VIOLATED)"
        expected = "max slew on clkbuf_0_clk/A: 2.00 against 1.50"
    else:
        old = "cmp_driver/X                            5.00    1.00    4.00 (MET)"
        new = "cmp_driver/X                            5.00   10.00   -5.00 (VIOLATED)"
        expected = "max capacitance on cmp_driver/X: 10.00 against 5.00"
    assert report.count(old) == 1
    print(f"marking the {row} design rule row violated")
    assert flow_report.design_rule_violations(report.replace(old, new), "slow") == [expected]


def test_design_rule_violation_prints_nothing(tmp_path):
    work = finished_flow(tmp_path)
    path = work / "reports" / flow_report.RUN / "corner_fast.rpt"
    path.write_text(path.read_text().replace(
        "cmp_driver/X                            5.86    1.19    4.68 (MET)",
        "cmp_driver/X                            5.86   19.88  -14.02 (VIOLATED)"))
    result = run_report(work)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "max slew on cmp_driver/X: 19.88 against 5.86" in result.stderr


def test_design_rule_checks_missing_or_garbled_fail():
    report = case("flow_corner_slow.rpt")
    with pytest.raises(flow_report.FlowError, match="no complete design rule checks"):
        flow_report.design_rule_violations(report.replace("end of design rule checks\n", ""), "slow")
    garbled = report.replace("12.90 (MET)", "12.9O (MET)")
    with pytest.raises(flow_report.FlowError, match="cannot read 'cmp_driver/X"):
        flow_report.design_rule_violations(garbled, "slow")
    flipped = report.replace("4.00 (MET)", "4.00 (VIOLATED)")
    with pytest.raises(flow_report.FlowError, match="marked VIOLATED"):
        flow_report.design_rule_violations(flipped, "slow")
    head = report[:report.index("design rule checks\n")]
    with pytest.raises(flow_report.FlowError, match="have no row"):
        flow_report.design_rule_violations(head + "design rule checks\nend of design rule checks\n", "slow")


def test_netlist_copy_must_come_from_this_run(tmp_path):
    work = finished_flow(tmp_path / "flow")
    routed = "module ctrl (clk);\n input clk;\nendmodule\n"
    (work / "results" / flow_report.RUN / "6_final.v").write_text(routed)
    copy = tmp_path / "ctrl_routed.v"
    copy.write_text(routed)
    print("reading the flow with a copy of its own netlist")
    assert run_report(work).returncode == 0
    subprocess.run([sys.executable, str(SCRIPT), str(work), "--netlist", str(copy)], check=True)

    print("reading the flow with a netlist from another run")
    copy.write_text(routed.replace("clk", "clock"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(work), "--netlist", str(copy)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not netlisted from this run" in result.stderr

    copy.unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(work), "--netlist", str(copy)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
