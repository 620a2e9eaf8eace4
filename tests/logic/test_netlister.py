import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "netlist_ctrl.py"
ENVIRONMENT = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
SIGNALS = ["clk", "reset_n", "above", "gclk", "en_a", "en_b", "mux_en", "cmp"]
RAILS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def routed_design():
    """A routed ctrl in Yosys JSON: one inverter per output, a fill, a tap and a decap."""
    ports = {name: {"direction": "input", "bits": [index + 2]} for index, name in enumerate(SIGNALS)}
    ports["test"] = {"direction": "input", "bits": [10, 11]}
    ports["VDD"] = {"direction": "inout", "bits": [12]}
    ports["VSS"] = {"direction": "inout", "bits": [13]}
    bit = {name: info["bits"][0] for name, info in ports.items()}
    supplies = {pin: [bit[rail]] for pin, rail in RAILS.items()}
    cells = {
        "_0_": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [bit["clk"]], "Y": [bit["gclk"]], **supplies}},
        "FILLER_0_0": {"type": "sky130_fd_sc_hd__fill_1", "connections": dict(supplies)},
        "TAP_0": {"type": "sky130_fd_sc_hd__tapvpwrvgnd_1",
                  "connections": {"VPWR": [bit["VDD"]], "VGND": [bit["VSS"]]}},
        "DECAP_0": {"type": "sky130_fd_sc_hd__decap_3", "connections": dict(supplies)},
        "sample$_DFF_NN0_": {"type": "sky130_fd_sc_hd__buf_8",
                             "connections": {"A": [bit["above"]], "X": [bit["cmp"]], **supplies}},
    }
    return {"modules": {"ctrl": {"ports": ports, "netnames": {}, "cells": cells}}}


def run_netlister(tmp_path, design):
    source = tmp_path / "ctrl.json"
    source.write_text(json.dumps(design))
    target = tmp_path / "ctrl.spice"
    print(f"netlisting {len(design['modules']['ctrl']['cells'])} cells")
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target), "--cells",
                             str(tmp_path / "cells.spice")], env=ENVIRONMENT, capture_output=True, text=True, timeout=60)
    return result, target


def subcircuit(text):
    return text[text.index(".subckt ctrl"):text.index(".ends ctrl")].splitlines()


def test_routed_cells_reach_the_netlist(tmp_path):
    result, target = run_netlister(tmp_path, routed_design())
    assert result.returncode == 0, result.stderr
    lines = subcircuit(target.read_text())
    assert lines[0] == ".subckt ctrl VDD VSS CLK RESET_N ABOVE TEST1 TEST0 GCLK EN_A EN_B MUX_EN CMP"
    assert "X_0_ CLK VSS VSS VDD VDD GCLK sky130_fd_sc_hd__inv_1" in lines
    assert "Xsample__DFF_NN0_ ABOVE VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_8" in lines
    assert "XDECAP_0 VSS VSS VDD VDD sky130_fd_sc_hd__decap_3" in lines
    assert not any("fill_1" in line or "tapvpwrvgnd" in line for line in lines)
    assert "left out 1 sky130_fd_sc_hd__fill_1" in result.stdout
    assert "left out 1 sky130_fd_sc_hd__tapvpwrvgnd_1" in result.stdout
    cells = (tmp_path / "cells.spice").read_text()
    assert ".subckt sky130_fd_sc_hd__decap_3 " in cells
    assert "fill_1" not in cells


def test_swapped_supply_fails(tmp_path):
    design = routed_design()
    connections = design["modules"]["ctrl"]["cells"]["_0_"]["connections"]
    connections["VPWR"], connections["VGND"] = connections["VGND"], connections["VPWR"]
    result, target = run_netlister(tmp_path, design)
    assert result.returncode != 0
    assert "supply pin VGND of _0_" in result.stderr
    assert not target.exists()


def test_cell_outside_the_kit_fails(tmp_path):
    design = routed_design()
    design["modules"]["ctrl"]["cells"]["_0_"]["type"] = "sky130_fd_sc_hd__inv_99"
    result, _ = run_netlister(tmp_path, design)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__inv_99 is not in the kit" in result.stderr


def test_open_power_pin_fails(tmp_path):
    design = routed_design()
    cells = design["modules"]["ctrl"]["cells"]
    cells["_0_"]["type"] = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"
    cells["_0_"]["connections"]["X"] = cells["_0_"]["connections"].pop("Y")
    result, _ = run_netlister(tmp_path, design)
    assert result.returncode != 0
    assert "pin KAPWR of _0_" in result.stderr


def test_pin_outside_the_subcircuit_fails(tmp_path):
    design = routed_design()
    design["modules"]["ctrl"]["cells"]["TAP_0"]["connections"]["VPB"] = [12]
    result, _ = run_netlister(tmp_path, design)
    assert result.returncode != 0
    assert "['VPB'] of TAP_0" in result.stderr


def test_constant_on_a_pin_fails(tmp_path):
    design = routed_design()
    design["modules"]["ctrl"]["cells"]["_0_"]["connections"]["A"] = ["0"]
    result, _ = run_netlister(tmp_path, design)
    assert result.returncode != 0
    assert "constant '0'" in result.stderr


def test_missing_supply_port_fails(tmp_path):
    design = routed_design()
    del design["modules"]["ctrl"]["ports"]["VSS"]
    result, _ = run_netlister(tmp_path, design)
    assert result.returncode != 0
    assert "do not match" in result.stderr


def test_garbled_design_fails(tmp_path):
    source = tmp_path / "ctrl.json"
    source.write_text('{"modules": {"ctrl": ')
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "ctrl.spice")],
                            env=ENVIRONMENT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "cannot read module ctrl" in result.stderr


def test_cell_sized_without_units_fails(tmp_path):
    design = routed_design()
    design["modules"]["ctrl"]["cells"]["ANTENNA_0"] = {"type": "sky130_fd_sc_hd__diode_2",
                                                      "connections": {"DIODE": [4], **{pin: [12 if rail == "VDD" else 13] for pin, rail in RAILS.items()}}}
    result, _ = run_netlister(tmp_path, design)
    assert result.returncode != 0
    assert "sizes its devices without units" in result.stderr
