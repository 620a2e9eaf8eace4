import numpy as np
import pytest

from kahlift.rawfile import RawFileError, read_raw
from helpers import write_raw


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "a.raw"
    write_raw(path, {"time": time, "v(vout)": 5 + time * 1e6, "i(vvin)": -time}, binary)
    waves = read_raw(path)
    assert list(waves) == ["time", "v(vout)", "i(vvin)"]
    assert waves["v(vout)"][-1] == pytest.approx(6.0)
    assert waves["i(vvin)"][5] == pytest.approx(-0.5e-6)


def test_truncated_binary_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, {"time": np.arange(10.0), "v(a)": np.arange(10.0)})
    data = path.read_bytes()
    path.write_bytes(data[:-8])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"Title: x\nNo. Points: 3\nBinary:\n" + bytes(48))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_nan_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, {"time": np.arange(3.0), "v(a)": np.array([1.0, np.nan, 2.0])})
    with pytest.raises(RawFileError):
        read_raw(path)


def test_reads_ngspice_output(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nv1 in 0 pulse(0 1 0 1n 1n 1 2)\nr1 in out 1k\nc1 out 0 1n\n"
                    ".tran 10n 5u\n.control\nset filetype=binary\nrun\nwrite rc.raw v(out)\n.endc\n.end\n")
    import subprocess
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    waves = read_raw(tmp_path / "rc.raw")
    # five time constants after the step
    assert waves["v(out)"][-1] == pytest.approx(1 - np.exp(-5), abs=2e-3)
