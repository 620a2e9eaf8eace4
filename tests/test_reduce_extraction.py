import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import reduce_extraction  # noqa: E402

NETLIST = """* pump, extracted by Magic
.subckt pump VIN VOUT VSS
X0 VIN VIN VOUT VIN sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.5
X1 VOUT VIN VIN VIN sky130_fd_pr__nfet_g5v0d10v5 ad=4 pd=30 as=6 ps=50 w=20 l=0.5
X2 topa VOUT wella wella sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X3 topa BOTA sky130_fd_pr__cap_mim_m3_1 l=50 w=50
Cw0 topa VOUT 2e-15
Cw1 topa VSS 1e-15
.ends pump
"""


def lines():
    return NETLIST.splitlines(True)


def test_parallel_fingers_merge_with_summed_geometry():
    merged, fingers, devices = reduce_extraction.merge_fingers(lines())
    assert (fingers, devices) == (3, 2)
    (device,) = [line for line in merged if line.startswith("X0 ")]
    words = dict(word.split("=") for word in device.split() if "=" in word)
    assert words["m"] == "2"
    assert 2 * float(words["ad"]) == pytest.approx(9.8)
    assert 2 * float(words["ps"]) == pytest.approx(90.58)
    assert any(line.startswith("X3 ") for line in merged)


def test_fingers_on_other_gates_stay_apart():
    text = NETLIST.replace("X1 VOUT VIN VIN VIN", "X1 VOUT VOUT VIN VIN")
    _, fingers, devices = reduce_extraction.merge_fingers(text.splitlines(True))
    assert (fingers, devices) == (3, 3)


def test_couplings_land_on_both_nets():
    grounded, before, after = reduce_extraction.ground_couplings(lines(), "VSS")
    assert (before, after) == (2, 2)
    caps = {line.split()[1]: float(line.split()[3]) for line in grounded if line.startswith("Cg")}
    assert caps == {"VOUT": pytest.approx(2e-15), "topa": pytest.approx(3e-15)}
    assert grounded[-1].startswith(".ends")


def test_nothing_asked_fails(tmp_path):
    source = tmp_path / "pump.spice"
    source.write_text(NETLIST)
    with pytest.raises(SystemExit):
        reduce_extraction.main([str(source), str(tmp_path / "out.spice")])
