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

    The gate figure is the largest |Vg - Vx| for x in drain, source and body. The junction figure
    is the largest reverse bias of the drain or source junction to the body, of a PMOS n-well to
    the grounded substrate, and of a kit diode (cathode above anode)."""
    length = len(waves["time"])
    result = {}
    for path, kind, terminals in devices:
        if kind == "c":
            continue
        volts = {terminal: _node(waves, node, length) for terminal, node in terminals.items()}

        # judge a diode by its reverse bias
        if kind == "d":
            reverse = max(0.0, float(np.max(volts["c"] - volts["a"])))
            result[path] = (0.0, reverse, "", "ca")
            continue

        gate = {other: np.max(np.abs(volts["g"] - volts[other])) for other in "dsb"}
        sign = 1.0 if kind == "n" else -1.0
        junction = {side: max(0.0, np.max(sign * (volts[side] - volts["b"]))) for side in "ds"}

        # add the n-well to the grounded substrate
        if kind == "p":
            junction["w"] = max(0.0, float(np.max(volts["b"])))
        gate_side = max(gate, key=gate.get)
        junction_side = max(junction, key=junction.get)
        result[path] = (float(gate[gate_side]), float(junction[junction_side]),
                        "g" + gate_side, "well" if junction_side == "w" else junction_side + "b")
    return result


def worst(stress, prefix=""):
    """Return (vgate_max, gate device, vjunction_max, junction device) of the devices under prefix."""
    paths = [path for path in stress if path.startswith(prefix)]
    if not paths:
        raise StressError(f"no g5v0d10v5 device found under '{prefix}'")
    gate_device = max(paths, key=lambda path: stress[path][0])
    junction_device = max(paths, key=lambda path: stress[path][1])
    return stress[gate_device][0], gate_device, stress[junction_device][1], junction_device


def run_stress(deck, wave_sets, search=()):
    """Per-device gate and junction maxima over every run of a deck."""
    return merged_stress(high_voltage_devices(deck, search), wave_sets)


def merged_stress(devices, wave_sets):
    """Per-device gate and junction maxima of the listed devices over every run."""
    merged = {}
    for waves in wave_sets:
        for path, (gate, junction, _, _) in device_stress(devices, waves).items():
            previous = merged.get(path, (0.0, 0.0))
            merged[path] = (max(gate, previous[0]), max(junction, previous[1]))
    if not merged:
        raise StressError("no waveforms to judge")
    return merged


def capacitor_voltages(devices, wave_sets):
    """Largest voltage across each group of MIM capacitors that share their two plates' nodes, over every run.

    Returns {(top node, bottom node): (volts, count of plates)}."""
    groups = {}
    for _, kind, terminals in devices:
        if kind == "c":
            pair = (terminals["t"], terminals["m"])
            groups[pair] = groups.get(pair, 0) + 1
    if not groups:
        raise StressError("no MIM capacitor found")
    result = {}
    for pair, count in groups.items():
        peak = 0.0
        for waves in wave_sets:
            length = len(waves["time"])
            peak = max(peak, float(np.max(np.abs(_node(waves, pair[0], length) - _node(waves, pair[1], length)))))
        result[pair] = (peak, count)
    return result
