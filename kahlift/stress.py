"""Device stress from saved node voltages."""

import numpy as np

from .netlist import high_voltage_devices


class StressError(ValueError):
    pass


def _node(waves, node, length):
    if node == "0":
        return np.zeros(length)
    key = f"v({node})"
    if key not in waves:
        raise StressError(f"node {node} was not saved")
    return waves[key]


def device_stress(devices, waves):
    """Return per-device (gate max, junction max, worst gate pair, worst junction pair) in volts.

    The gate figure is the largest |Vg - Vx| for x in drain, source and body; the junction figure
    is the largest reverse bias of the drain or source junction to the body."""
    length = len(waves["time"])
    result = {}
    for path, kind, terminals in devices:
        volts = {terminal: _node(waves, node, length) for terminal, node in terminals.items()}
        gate = {other: np.max(np.abs(volts["g"] - volts[other])) for other in "dsb"}
        sign = 1.0 if kind == "n" else -1.0
        junction = {side: max(0.0, np.max(sign * (volts[side] - volts["b"]))) for side in "ds"}
        gate_side = max(gate, key=gate.get)
        junction_side = max(junction, key=junction.get)
        result[path] = (float(gate[gate_side]), float(junction[junction_side]),
                        "g" + gate_side, junction_side + "b")
    return result


def worst(stress):
    """Return (vgate_max, gate device, vjunction_max, junction device)."""
    if not stress:
        raise StressError("no g5v0d10v5 device found")
    gate_device = max(stress, key=lambda path: stress[path][0])
    junction_device = max(stress, key=lambda path: stress[path][1])
    return stress[gate_device][0], gate_device, stress[junction_device][1], junction_device


def stress_figures(deck, wave_sets, search=(), prefix=""):
    """Worst gate and junction voltage over every run of a deck, of the devices under prefix."""
    devices = [device for device in high_voltage_devices(deck, search) if device[0].startswith(prefix)]
    best = None
    for waves in wave_sets:
        figures = worst(device_stress(devices, waves))
        if best is None:
            best = list(figures)
        else:
            if figures[0] > best[0]:
                best[0:2] = figures[0:2]
            if figures[2] > best[2]:
                best[2:4] = figures[2:4]
    if best is None:
        raise StressError("no waveforms to judge")
    return best
