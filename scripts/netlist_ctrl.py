#!/usr/bin/env python3
"""Kahlift ctrl netlister."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

CELL_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUBCKT_PORTS = ["VDD", "VSS", "CLK", "RESET_N", "ABOVE", "TEST1", "TEST0",
                "GCLK", "EN_A", "EN_B", "MUX_EN", "CMP"]
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
DEVICE_LINE = re.compile(r"^\s*[A-Za-z]")
BARE_GEOMETRY = re.compile(r"\b(w|l|area|perim|pj)=[-+]?[0-9.]+(e[-+]?[0-9]+)?(?=\s|$)", re.IGNORECASE)


def log(message):
    print(f"netlist_ctrl: {message}", flush=True)


def pin_name(port, index, width):
    """Return the SPICE pin name of one bit of an RTL port."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", port)
    if match:
        return f"{match.group(1).upper()}{match.group(2)}"
    if width > 1:
        return f"{port.upper()}{index}"
    return port.upper()


def kit_spice():
    """The hd cell netlist under PDK_ROOT, or a clear stop when the kit is not there."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("netlist_ctrl: PDK_ROOT is not set")
    path = Path(root) / CELL_SPICE
    if not path.is_file():
        sys.exit(f"netlist_ctrl: no sky130_fd_sc_hd netlist under PDK_ROOT={root} (looked for {path})")
    return path


def read_kit_cells(path):
    """Return the port list and the text of every subcircuit in the kit file."""
    cells = {}
    current = None
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            current = fields[1]
            lines = [line]
            ports = fields[2:]
        elif current is not None:
            lines.append(line)
            if fields and fields[0].lower() == ".ends":
                cells[current] = (ports, "\n".join(lines))
                current = None
    return cells


def device_lines(text):
    """Device lines of a kit subcircuit, between its header and .ends."""
    return [line.strip() for line in text.splitlines()[1:-1] if DEVICE_LINE.match(line)]


def has_devices(text):
    """Whether a kit subcircuit holds any device line."""
    return bool(device_lines(text))


def bare_geometry(text):
    """Device sizes in a kit subcircuit written without the unit suffix that its transistors carry.

    The kit writes the antenna diode's area and perimeter so, and copied as they are they give
    a junction large enough to pin its net."""
    return [line for line in device_lines(text) if BARE_GEOMETRY.search(line)]


def net_names(module):
    """Map every bit number to a SPICE net name, ports first."""
    names = {}
    for port, info in module["ports"].items():
        width = len(info["bits"])
        offset = info.get("offset", 0)
        for index, bit in enumerate(info["bits"]):
            names[bit] = pin_name(port, index + offset, width)
    for netname, info in sorted(module["netnames"].items()):
        if info.get("hide_name", 0):
            continue
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                clean = re.sub(r"[^A-Za-z0-9_]", "_", netname)
                suffix = f"_{index}" if len(info["bits"]) > 1 else ""
                names[bit] = f"{clean}{suffix}"
    return names


def bit_net(bit, names):
    """Return the net of one bit, or stop on a constant or a dangling bit."""
    if isinstance(bit, str):
        sys.exit(f"netlist_ctrl: constant '{bit}' left on a cell pin, expected a tie cell")
    return names.get(bit, f"n{bit}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json_file", type=Path)
    parser.add_argument("spice_file", type=Path)
    parser.add_argument("--top", default="ctrl")
    parser.add_argument("--cells", type=Path,
                        help="also write the used cell subcircuits alone to this file")
    args = parser.parse_args()

    # Load the kit's cell subcircuits
    path = kit_spice()
    log(f"reading {path}")
    kit = read_kit_cells(path)

    # Load the routed design
    log(f"reading {args.json_file}")
    try:
        design = json.loads(args.json_file.read_text())
        module = design["modules"][args.top]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"netlist_ctrl: cannot read module {args.top} from {args.json_file}: {error}")
    names = net_names(module)

    # Check the port set, supplies included, against the subcircuit header
    ports = sorted(names[bit] for info in module["ports"].values() for bit in info["bits"])
    if ports != sorted(SUBCKT_PORTS):
        sys.exit(f"netlist_ctrl: ports {ports} do not match {sorted(SUBCKT_PORTS)}")

    # Write one instance line per cell
    # Cells with no device (fill and tap) are counted and left out, because
    # they hold nothing to simulate and LVS flattens them away.
    instances = []
    labels = set()
    used = []
    empty = {}
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit:
            sys.exit(f"netlist_ctrl: cell {name} of type {kind} is not in the kit's SPICE")
        pins, text = kit[kind]
        connections = cell["connections"]
        extra = sorted(set(connections) - set(pins))
        if extra:
            sys.exit(f"netlist_ctrl: pins {extra} of {name} ({kind}) are not in the kit's subcircuit")
        nets = []
        for pin in pins:
            if pin not in connections or len(connections[pin]) != 1:
                sys.exit(f"netlist_ctrl: pin {pin} of {name} ({kind}) is unconnected")
            net = bit_net(connections[pin][0], names)
            if pin in SUPPLY_PINS and net != SUPPLY_PINS[pin]:
                sys.exit(f"netlist_ctrl: supply pin {pin} of {name} ({kind}) is on {net}, not {SUPPLY_PINS[pin]}")
            nets.append(net)
        if not has_devices(text):
            empty[kind] = empty.get(kind, 0) + 1
            continue
        unitless = bare_geometry(text)
        if unitless:
            sys.exit(f"netlist_ctrl: cell {name} ({kind}) sizes its devices without units: {unitless[0]}")
        if kind not in used:
            used.append(kind)
        if name.startswith("$"):
            label = f"u{len(instances)}"
        else:
            label = re.sub(r"[^A-Za-z0-9_]", "_", name)
        if label.lower() in labels:
            sys.exit(f"netlist_ctrl: two instances are both named X{label}")
        labels.add(label.lower())
        instances.append(f"X{label} {' '.join(nets)} {kind}")
    if not instances:
        sys.exit(f"netlist_ctrl: {args.top} holds no cell with devices")
    log(f"{len(instances)} instances of {len(used)} cell types")
    for kind, count in sorted(empty.items()):
        log(f"left out {count} {kind} (no devices)")

    # Assemble the netlist
    output = [
        "* ctrl transistor netlist",
        f"* Generated by scripts/netlist_ctrl.py from {args.json_file}, do not edit.",
        "* Cell subcircuits are copied from the sky130_fd_sc_hd SPICE library.",
        "",
        f".subckt {args.top} {' '.join(SUBCKT_PORTS)}",
        *instances,
        f".ends {args.top}",
        "",
    ]
    for kind in sorted(used):
        output.append(kit[kind][1])
        output.append("")

    # Write the netlist
    args.spice_file.parent.mkdir(parents=True, exist_ok=True)
    args.spice_file.write_text("\n".join(output))
    log(f"wrote {args.spice_file}")

    # Write the cell subcircuits alone
    # A deck that loads both files gets each cell twice, and ngspice keeps the
    # first copy with a redefinition warning. Both copies come from the kit file.
    if args.cells:
        cells = [
            f"* {args.top} cell subcircuits",
            f"* Generated by scripts/netlist_ctrl.py from {args.json_file}, do not edit.",
            "* Copied from the sky130_fd_sc_hd SPICE library.",
            "",
        ]
        for kind in sorted(used):
            cells.append(kit[kind][1])
            cells.append("")
        args.cells.write_text("\n".join(cells))
        log(f"wrote {args.cells}")


if __name__ == "__main__":
    main()
