import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_without_kit(command, tmp_path, cwd=ROOT):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    print(f"running {' '.join(command)} with PDK_ROOT={environment['PDK_ROOT']}")
    return subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True, timeout=120)


def test_synthesis_stops_without_the_kit(tmp_path):
    result = run_without_kit(["yosys", "-q", "-c", "scripts/synth_ctrl.tcl"], tmp_path)
    assert result.returncode != 0
    assert "nokit" in result.stderr + result.stdout
    assert "sky130_fd_sc_hd" in result.stderr + result.stdout


def test_netlister_stops_without_the_kit(tmp_path):
    design = {"modules": {"ctrl": {"ports": {}, "netnames": {}, "cells": {}}}}
    source = tmp_path / "ctrl.json"
    source.write_text(json.dumps(design))
    ports = ["clk", "reset_n", "above", "test1", "test0", "gclk", "en_a", "en_b", "mux_en", "cmp"]
    design["modules"]["ctrl"]["ports"] = {name: {"bits": [index + 2]} for index, name in enumerate(ports)}
    source.write_text(json.dumps(design))
    result = run_without_kit([sys.executable, "scripts/netlist_ctrl.py", str(source), str(tmp_path / "ctrl.spice")],
                             tmp_path)
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not (tmp_path / "ctrl.spice").exists()


def test_unset_kit_is_named(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run(["yosys", "-q", "-c", "scripts/synth_ctrl.tcl"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr + result.stdout
