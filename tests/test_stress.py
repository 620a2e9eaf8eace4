import numpy as np
import pytest

from kahlift.netlist import NetlistError, high_voltage_devices, save_list
from kahlift.stress import StressError, capacitor_voltages, device_stress, worst

NETLIST = """* two-level test netlist
.subckt inner A B VSS
xn A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xp A B mid mid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xr A mid VSS sky130_fd_pr__res_high_po w=1 l=10
.ends inner
.subckt outer IN OUT VSS
x1 IN OUT VSS inner
x2 OUT
+ IN VSS inner
.ends outer
"""


def write(tmp_path, text, name="top.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_flat_names(tmp_path):
    top = write(tmp_path, NETLIST + "xdut a b 0 outer\n.control\nxfoo bar\n.endc\n")
    devices = {path: (kind, terminals) for path, kind, terminals in high_voltage_devices(top)}
    assert devices["xdut.x1.xn"] == ("n", {"d": "a", "g": "b", "s": "0", "b": "0"})
    assert devices["xdut.x2.xp"] == ("p", {"d": "b", "g": "a", "s": "xdut.x2.mid", "b": "xdut.x2.mid"})
    assert save_list(high_voltage_devices(top)) == ["a", "b", "xdut.x1.mid", "xdut.x2.mid"]


def test_include_is_followed(tmp_path):
    write(tmp_path, NETLIST, "cells.spice")
    top = write(tmp_path, "* deck\n.include cells.spice\nxdut a b 0 outer\n", "run.sp")
    assert len(high_voltage_devices(top)) == 4


@pytest.mark.parametrize("text", [
    NETLIST + "xdut a b 0 missing\n",
    NETLIST + "xdut a b outer\n",
    ".subckt open A\n",
    "* deck\n.include nowhere.spice\n",
])
def test_bad_netlists_fail(tmp_path, text):
    with pytest.raises(NetlistError):
        high_voltage_devices(write(tmp_path, text))


def waves_for(values):
    time = np.linspace(0, 1, 5)
    waves = {"time": time}
    for node, value in values.items():
        waves[f"v({node})"] = np.broadcast_to(np.asarray(value, dtype=float), time.shape).copy()
    return waves


def test_gate_and_junction_known_answers():
    devices = [("mn", "n", {"d": "d", "g": "g", "s": "0", "b": "0"}),
               ("mp", "p", {"d": "0", "g": "g", "s": "s", "b": "well"})]
    waves = waves_for({"d": [0, 1, 7, 1, 0], "g": [0, 5.2, 0, 0, 0], "s": 3.0, "well": 6.0})
    stress = device_stress(devices, waves)
    assert stress["mn"][0] == pytest.approx(7.0)     # gate to drain when the drain is at 7 V
    assert stress["mn"][1] == pytest.approx(7.0)     # drain junction, n+ above p-well
    assert stress["mp"][0] == pytest.approx(6.0)     # gate to well
    assert stress["mp"][1] == pytest.approx(6.0)     # well above the grounded p+ drain
    assert worst(stress)[0:2] == (pytest.approx(7.0), "mn")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_device_in_both_orders(order):
    stress = {name: value for name, value in zip(order, [(4.0, 9.0, "gd", "db"), (5.0, 3.0, "gs", "sb")])}
    gate, gate_device, junction, junction_device = worst(stress)
    assert (gate, junction) == (5.0, 9.0)
    assert gate_device == order[1] and junction_device == order[0]


def test_forward_junction_is_not_reverse_stress():
    devices = [("mn", "n", {"d": "d", "g": "0", "s": "0", "b": "w"})]
    stress = device_stress(devices, waves_for({"d": 1.0, "w": 3.6}))
    assert stress["mn"][1] == pytest.approx(0.0)


def test_missing_node_fails():
    devices = [("mn", "n", {"d": "d", "g": "g", "s": "0", "b": "0"})]
    with pytest.raises(StressError):
        device_stress(devices, waves_for({"d": 1.0}))


def test_prefix_keeps_the_rail_devices(tmp_path):
    from kahlift.stress import run_stress
    top = write(tmp_path, NETLIST + "xdut a b 0 outer\nxload c c 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n")
    waves = waves_for({"a": 6.0, "b": 1.0, "c": 7.0, "xdut.x1.mid": 0.0, "xdut.x2.mid": 0.0})
    stress = run_stress(top, [waves])
    everything = worst(stress)
    rail = worst(stress, "xdut.")
    assert everything[0:2] == (pytest.approx(7.0), "xload")
    assert rail[0] == pytest.approx(6.0)
    assert rail[1].startswith("xdut.")


@pytest.mark.parametrize("order", [(3.0, 6.0), (6.0, 3.0)])
def test_runs_merge_to_the_worst(tmp_path, order):
    from kahlift.stress import run_stress
    top = write(tmp_path, "* deck\nxn d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n")
    runs = [waves_for({"d": 0.0, "g": gate}) for gate in order]
    assert run_stress(top, runs)["xn"][0] == pytest.approx(6.0)


def test_pmos_well_above_limit_is_reported():
    devices = [("mp", "p", {"d": "top", "g": "top", "s": "top", "b": "well"})]
    stress = device_stress(devices, waves_for({"top": 10.9, "well": [3.0, 6.0, 10.9, 6.0, 3.0]}))
    assert stress["mp"][1] == pytest.approx(10.9)     # n-well to substrate, above 10.5 V
    assert stress["mp"][1] > 10.5
    assert stress["mp"][3] == "well"


def test_deep_nwell_diode_reverse_bias(tmp_path):
    top = write(tmp_path, "* deck\n"
                "xdnw 0 deep sky130_fd_pr__model__parasitic__diode_ps2dn area=100 pj=40\n"
                "xpre well out sky130_fd_pr__diode_pw2nd_11v0 area=10 pj=12\n")
    devices = high_voltage_devices(top)
    assert ("xdnw", "d", {"a": "0", "c": "deep"}) in devices
    stress = device_stress(devices, waves_for({"deep": [0, 3.6, 11.0, 3.6, 3.6], "well": 3.6,
                                               "out": [0, 3.0, 5.0, 7.0, 2.0]}))
    assert stress["xdnw"][1] == pytest.approx(11.0)   # deep n-well above the substrate
    assert stress["xdnw"][1] > 10.5
    assert stress["xpre"][1] == pytest.approx(3.4)    # cathode 7.0 V over anode 3.6 V
    assert worst(stress)[2:] == (pytest.approx(11.0), "xdnw")


def test_forward_diode_is_not_reverse_stress(tmp_path):
    top = write(tmp_path, "* deck\nxpre well out sky130_fd_pr__diode_pw2nd_11v0 area=10 pj=12\n")
    stress = device_stress(high_voltage_devices(top), waves_for({"well": 3.6, "out": 2.8}))
    assert stress["xpre"][1] == pytest.approx(0.0)


def test_diode_with_three_nodes_fails(tmp_path):
    top = write(tmp_path, "* deck\nxpre well out 0 sky130_fd_pr__diode_pw2nd_11v0 area=10\n")
    with pytest.raises(NetlistError):
        high_voltage_devices(top)


CAPACITORS = """* plates
.subckt plates TOP BOT VSS
xc1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xo TOP VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends plates
"""


def test_capacitor_voltages_group_plates_and_take_the_worst_run(tmp_path):
    top = write(tmp_path, CAPACITORS + "xdut t b 0 plates\n")
    devices = high_voltage_devices(top)
    assert sorted(kind for _, kind, _ in devices) == ["c", "c", "c"]
    time = np.linspace(0, 1, 5)
    first = {"time": time, "v(t)": np.array([5.1, 5.0, 4.9, 5.0, 5.0]), "v(b)": np.array([0, 3.3, 0, 3.3, 0.0])}
    second = {"time": time, "v(t)": np.full(5, 5.2), "v(b)": np.full(5, 6.0)}
    result = capacitor_voltages(devices, [first, second])
    assert result[("t", "b")] == (pytest.approx(5.1), 2)
    assert result[("t", "0")] == (pytest.approx(5.2), 1)


def test_capacitor_voltages_need_their_nodes_and_a_capacitor(tmp_path):
    top = write(tmp_path, CAPACITORS + "xdut t b 0 plates\n")
    time = np.linspace(0, 1, 5)
    with pytest.raises(StressError):
        capacitor_voltages(high_voltage_devices(top), [{"time": time, "v(t)": np.zeros(5)}])
    with pytest.raises(StressError):
        capacitor_voltages(high_voltage_devices(write(tmp_path, NETLIST + "xdut a b 0 outer\n")), [{"time": time}])
