"""Known-answer tests of the static trip sweeps in the trip decks."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


def control_block(name):
    text = (ROOT / name).read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run_deck(tmp_path, name, circuit):
    """The deck's own control block on a behavioural stand-in; returns the exit code, log and figures."""
    path = tmp_path / "stand_in.sp"
    path.write_text(f"* stand-in\n{circuit}\n{control_block(name)}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {match.group(1): float(match.group(2))
               for match in (FIGURE.match(line.strip()) for line in log.splitlines()) if match}
    print(f"{name}: exit code {result.returncode}, figures {figures}")
    return result.returncode, log, figures


def sigmoid(node, centre, swing, width=0.25e-3):
    return f"{swing}/(1+exp(-(v({node})-{centre})/{width}))"


# trip_static.sp: ABOVE at VDD, swept by vforce

def static_circuit(expression):
    return f"vvdd vdd 0 1.8\nvforce force 0 4.97\nbabove above 0 v = {expression}\nrabove above 0 1k"


@pytest.mark.parametrize("centre", [4.6173, 4.9697, 5.2411])
def test_static_deck_finds_a_known_trip(tmp_path, centre):
    code, _, figures = run_deck(tmp_path, "benches/trip_static.sp", static_circuit(sigmoid("force", centre, 1.8)))
    assert code == 0
    assert figures["trip_mv"] == pytest.approx(1e3 * centre, abs=0.02)


def test_static_deck_resolves_a_step_on_the_quarter_millivolt_grid(tmp_path):
    # a step at 4.97310 V lies between the grid points 4.97300 and 4.97325 V
    code, _, figures = run_deck(tmp_path, "benches/trip_static.sp", static_circuit("1.8*u(v(force)-4.9731)"))
    assert code == 0
    assert figures["trip_mv"] == pytest.approx(4973.125, abs=0.006)


@pytest.mark.parametrize("expression", [sigmoid("force", 5.45, 1.8), f"1.8-{sigmoid('force', 4.97, 1.8)}"])
def test_static_deck_without_a_rising_crossing_fails(tmp_path, expression):
    code, log, figures = run_deck(tmp_path, "benches/trip_static.sp", static_circuit(expression))
    assert code != 0
    assert "Error: ABOVE does not rise on the coarse sweep" in log
    assert "trip_mv" not in figures


def test_static_deck_high_at_the_fine_start_fails(tmp_path):
    # a pulse between two coarse points that the fine sweep starts inside
    expression = "1.8*(u(v(force)-4.9731)+u(v(force)-4.9620)*u(4.9630-v(force)))"
    code, log, figures = run_deck(tmp_path, "benches/trip_static.sp", static_circuit(expression))
    assert code != 0
    assert "already high at the start of the fine sweep" in log
    assert "trip_mv" not in figures


# trip_sample.sp: OUT at VIN, read as VOUT behind the pad and the tap of a 22 to 7 divider

def sample_circuit(expression):
    return ("vvin vin 0 3.3\nvforce force 0 4.97\nrforce force vout 10\nrup vout tapi 2.2meg\nrdown tapi 0 0.7meg\n"
            f"bout out 0 v = {expression}\nrout out 0 1meg")


@pytest.mark.parametrize("centre", [4.4212, 4.9731, 5.3890])
def test_sample_deck_finds_a_known_trip_and_ratio(tmp_path, centre):
    code, _, figures = run_deck(tmp_path, "benches/model/trip_sample.sp", sample_circuit(sigmoid("vout", centre, 3.3)))
    assert code == 0
    assert figures["trip_v"] == pytest.approx(centre, abs=0.02e-3)
    assert figures["ratio"] == pytest.approx(7 / 29, rel=1e-5)


def test_sample_deck_resolves_a_step_on_the_quarter_millivolt_grid(tmp_path):
    # a forced step at 4.97310 V lies between 4.97300 and 4.97325 V, and VOUT sits 17 uV below the force
    code, _, figures = run_deck(tmp_path, "benches/model/trip_sample.sp", sample_circuit("3.3*u(v(force)-4.9731)"))
    assert code == 0
    assert figures["trip_v"] == pytest.approx(4.973108, abs=6e-6)


@pytest.mark.parametrize("expression", [sigmoid("vout", 5.6, 3.3), f"3.3-{sigmoid('vout', 4.97, 3.3)}"])
def test_sample_deck_without_a_rising_crossing_fails(tmp_path, expression):
    code, log, figures = run_deck(tmp_path, "benches/model/trip_sample.sp", sample_circuit(expression))
    assert code != 0
    assert "Error: OUT does not rise on the coarse sweep" in log
    assert "trip_v" not in figures and "ratio" not in figures
