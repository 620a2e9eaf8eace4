import io

import pytest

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
