"""SPICE hierarchy flattening for device checks."""

import os
import re


HIGH_VOLTAGE_DEVICES = {
    "sky130_fd_pr__nfet_g5v0d10v5": "n",
    "sky130_fd_pr__pfet_g5v0d10v5": "p",
}


MIM_CAPACITORS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")


def is_junction(model):
    """Kit diodes, drawn or parasitic, whose first two nodes are anode and cathode."""
    return model.startswith("sky130_fd_pr__") and "diode" in model


class NetlistError(ValueError):
    pass


def _logical_lines(path, search):
    """Yield (line, file) with continuations joined, comments and control blocks dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error

    lines = []
    for text in raw[1:] if path.endswith((".sp", ".cir")) else raw:
        text = re.split(r"\s[;$]", text, maxsplit=1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with nothing to continue")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)

    in_control = False
    for line in lines:
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if lower.startswith(".include") or lower.startswith(".inc "):
            name = line.split(None, 1)[1].strip().strip("'\"")
            # kit model files hold only leaf devices
            if "/libs.tech/" in name:
                continue
            yield from _logical_lines(_resolve(name, path, search), search)
            continue
        yield lower, path


def _resolve(name, parent, search):
    candidates = [name] if os.path.isabs(name) else [
        os.path.join(os.path.dirname(parent), name)] + [os.path.join(folder, name) for folder in search]
    for candidate in candidates:
        if os.path.isfile(candidate):
            return candidate
    raise NetlistError(f"{parent}: included file {name} not found")


def _instance(tokens):
    """Split an X line into (nodes, subcircuit name)."""
    positional = [token for token in tokens[1:] if "=" not in token]
    if len(positional) < 2:
        raise NetlistError(f"instance with no nodes: {' '.join(tokens)}")
    return positional[:-1], positional[-1]


def read_hierarchy(files, search=()):
    """Return (subcircuits, top instances) of decks or netlists and everything they include.

    subcircuits maps name -> (ports, [(instance name, nodes, subcircuit)]); the top list holds the
    X lines outside any subcircuit. Models (.lib) are not read: kit devices are leaves."""
    subcircuits = {}
    top = []
    current = None
    body = top
    if isinstance(files, str):
        files = [files]
    lines = [pair for name in files for pair in _logical_lines(name, list(search))]
    for line, path in lines:
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        head = tokens[0]
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: nested .subckt {tokens[1]}")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = tokens[1]
            body = []
            subcircuits[current] = (ports, body)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends with no .subckt")
            current = None
            body = top
        elif head.startswith("x"):
            nodes, name = _instance(tokens)
            body.append((head, nodes, name))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current} has no .ends")
    return subcircuits, top


def high_voltage_devices(files, search=()):
    """List every g5v0d10v5 device as (path, kind, {d, g, s, b: flat node name}), every kit
    diode as (path, "d", {a, c: flat node name}) and every MIM capacitor as (path, "c", {t, m})
    with its top plate (c0) and its bottom plate (c1)."""
    subcircuits, top = read_hierarchy(files, search)
    devices = []

    def walk(instances, prefix, mapping):
        for name, nodes, model in instances:
            flat = [mapping.get(node, prefix + node) if node not in ("0", "gnd") else "0" for node in nodes]
            if model in HIGH_VOLTAGE_DEVICES:
                if len(flat) != 4:
                    raise NetlistError(f"{prefix}{name}: a MOSFET needs four nodes")
                devices.append((prefix + name, HIGH_VOLTAGE_DEVICES[model], dict(zip("dgsb", flat))))
            elif is_junction(model):
                if len(flat) != 2:
                    raise NetlistError(f"{prefix}{name}: a diode needs two nodes")
                devices.append((prefix + name, "d", dict(zip("ac", flat))))
            elif model in MIM_CAPACITORS:
                if len(flat) != 2:
                    raise NetlistError(f"{prefix}{name}: a MIM capacitor needs two nodes")
                devices.append((prefix + name, "c", dict(zip("tm", flat))))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(flat):
                    raise NetlistError(f"{prefix}{name}: {len(flat)} nodes for {model}'s {len(ports)} ports")
                walk(body, prefix + name + ".", dict(zip(ports, flat)))
            elif not model.startswith("sky130_fd_"):
                raise NetlistError(f"{prefix}{name}: subcircuit {model} is not defined")

    walk(top, "", {})
    return devices


def save_list(devices):
    """Return the node voltages that the stress check needs, sorted."""
    nodes = {node for _, _, terminals in devices for node in terminals.values() if node != "0"}
    return sorted(nodes)
