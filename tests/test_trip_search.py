import io

import pytest

from kahlift import trip_search
from kahlift.trip_search import Ngspice, SearchError


def deck(tmp_path):
    path = tmp_path / "rc.sp"
    path.write_text("* rc\nvforce f 0 dc 1\nr1 f o 1k\nc1 o 0 1n\n.end\n")
    return str(path)


def test_stepped_source_is_followed(tmp_path):
    spice = Ngspice(deck(tmp_path), str(tmp_path), io.StringIO())
    spice.run("stop when time = 5u", "tran 10n 20u")
    first = spice.value("level", "let level = v(o)[length(v(o))-1]")
    spice.run("alter vforce dc = 2", "stop when time = 12u", "resume")
    second = spice.value("level", "let level = v(o)[length(v(o))-1]")
    spice.close()
    # at least five time constants after each step
    assert first == pytest.approx(1.0, abs=0.01)
    assert second == pytest.approx(2.0, abs=0.01)


def test_simulator_error_fails(tmp_path):
    spice = Ngspice(deck(tmp_path), str(tmp_path), io.StringIO())
    with pytest.raises(SearchError):
        spice.value("level", "let level = v(nowhere)[0]")
    spice.close()


# Coarse and fine static sweeps

def comparator_deck(tmp_path, expression):
    """The trip search's names around a behavioural comparator: vforce drives xdut, whose ABOVE is the expression."""
    path = tmp_path / "comparator.sp"
    path.write_text("* comparator\nvforce force 0 dc 4.97\n.subckt comparator in\n"
                    f"babove above 0 v = {expression}\nrabove above 0 1k\n.ends\nxdut force comparator\n.end\n")
    return str(path)


def sigmoid(centre, width=0.2e-3, vlogic=1.98):
    return f"{vlogic}/(1+exp(-(v(in)-{centre})/{width}))"


@pytest.mark.parametrize("coarse, start", [(4.975, 4.965), (4.97531, 4.9652), (4.8605, 4.8504)])
def test_fine_window_sits_on_the_full_grid_below_the_crossing(coarse, start):
    low, stop = trip_search.fine_window(coarse)
    print(f"coarse {coarse} V: fine sweep {low} to {stop} V")
    assert low == pytest.approx(start, abs=1e-9)
    assert stop == pytest.approx(start + 0.020, abs=1e-9)
    assert coarse - trip_search.FINE_MARGIN - trip_search.FINE_STEP < low <= coarse - trip_search.FINE_MARGIN
    steps = (low - trip_search.SWEEP_LOW) / trip_search.FINE_STEP
    assert steps == pytest.approx(round(steps), abs=1e-6)


@pytest.mark.parametrize("centre", [4.8563, 4.9731, 5.0877])
def test_static_trip_finds_a_known_crossing(tmp_path, centre):
    spice = Ngspice(comparator_deck(tmp_path, sigmoid(centre)), str(tmp_path), io.StringIO())
    trip = trip_search.static_trip(spice, 1.98)
    spice.close()
    print(f"crossing at {centre} V: static trip {trip:.6f} V")
    assert trip == pytest.approx(centre, abs=0.02e-3)


def test_static_trip_resolves_a_step_on_the_fine_grid(tmp_path):
    # a step at 4.97305 V lies between the grid points 4.9730 and 4.9732 V
    spice = Ngspice(comparator_deck(tmp_path, "1.98*u(v(in)-4.97305)"), str(tmp_path), io.StringIO())
    trip = trip_search.static_trip(spice, 1.98)
    spice.close()
    print(f"step at 4.97305 V: static trip {trip:.6f} V")
    assert trip == pytest.approx(4.9731, abs=5e-6)


def test_static_trip_without_a_crossing_fails(tmp_path):
    spice = Ngspice(comparator_deck(tmp_path, sigmoid(5.5)), str(tmp_path), io.StringIO())
    with pytest.raises(SearchError):
        trip_search.static_trip(spice, 1.98)
    spice.close()


def test_static_trip_falling_decision_fails(tmp_path):
    spice = Ngspice(comparator_deck(tmp_path, f"1.98-{sigmoid(4.9731)}"), str(tmp_path), io.StringIO())
    with pytest.raises(SearchError):
        trip_search.static_trip(spice, 1.98)
    spice.close()


def test_static_trip_high_at_the_fine_start_fails(tmp_path):
    # a pulse between two coarse points that the fine sweep starts inside
    expression = "1.98*(u(v(in)-4.9731)+u(v(in)-4.9620)*u(4.9630-v(in)))"
    spice = Ngspice(comparator_deck(tmp_path, expression), str(tmp_path), io.StringIO())
    with pytest.raises(SearchError, match="already high"):
        trip_search.static_trip(spice, 1.98)
    spice.close()
