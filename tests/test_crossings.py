import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)


def finished_run(tmp_path, log, status="0"):
    bench = crossings.Bench("bench", "block", "deck.sp", 3.0, 1.62, "reason", [])
    crossing = crossings.CROSSINGS[0]
    run = crossings.Run(crossing, bench, 3.0, 1.62, tmp_path)
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "exit_status").write_text(status + "\n")
    print(f"judging a run with exit status {status}")
    crossings.read_log(run)
    return run


def test_figure_in_range_is_met(tmp_path):
    run = finished_run(tmp_path, "skew_ns = 0.027\ngap_ns = 1.2\n")
    assert crossings.judge(run, crossings.Target("skew_ns", "budget", low=-0.5, high=0.5))[2] == "met"
    assert crossings.judge(run, crossings.Target("gap_ns", "budget", above=0))[2] == "met"


@pytest.mark.parametrize("value, verdict", [("0.6", "met"), ("1.2", "missed"), ("-0.6", "missed")])
def test_bounds_catch_a_factor_of_two_and_a_sign(tmp_path, value, verdict):
    run = finished_run(tmp_path, f"skew_ns = {value}\n")
    assert crossings.judge(run, crossings.Target("skew_ns", "budget", low=0, high=1.0))[2] == verdict


def test_zero_gap_is_not_above_zero(tmp_path):
    run = finished_run(tmp_path, "gap_ns = 0\n")
    assert crossings.judge(run, crossings.Target("gap_ns", "budget", above=0))[2] == "missed"


def test_missing_figure_is_missed(tmp_path):
    run = finished_run(tmp_path, "other_ns = 1\n")
    assert crossings.judge(run, crossings.Target("gap_ns", "budget", above=0))[2] == "missed (figure not printed)"


def test_failed_run_is_missed_even_with_figures(tmp_path):
    log = "gap_ns = 1.2\ndoAnalyses: TRAN:  Timestep too small; time = 2.98e-06\n"
    run = finished_run(tmp_path, log, status="1")
    value, _, verdict = crossings.judge(run, crossings.Target("gap_ns", "budget", above=0))
    assert value == "none"
    assert verdict.startswith("missed (run failed: ngspice exited with 1")


def test_error_line_fails_a_clean_exit(tmp_path):
    run = finished_run(tmp_path, "gap_ns = 1.2\nError: argument out of range for divide\n")
    assert crossings.judge(run, crossings.Target("gap_ns", "budget", above=0))[2].startswith("missed")


def test_garbled_figure_is_missed(tmp_path):
    run = finished_run(tmp_path, "gap_ns = 1.2.3\n")
    assert crossings.judge(run, crossings.Target("gap_ns", "budget", above=0))[2] == "missed"


def test_run_without_log_is_missed(tmp_path):
    bench = crossings.Bench("bench", "block", "deck.sp", 3.0, 1.62, "reason", [])
    run = crossings.Run(crossings.CROSSINGS[0], bench, 3.0, 1.62, tmp_path / "never")
    crossings.read_log(run)
    assert crossings.judge(run, crossings.Target("gap_ns", "budget", above=0))[2].startswith("missed")
