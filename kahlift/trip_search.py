"""Tester's trip search in mode 01 against the static trip."""

import math
import os
import subprocess
import sys

from .netlist import high_voltage_devices, save_list
from .post import SAMPLE_NODE, PostError, check_sample
from .rawfile import read_raw
from .spicejobs import JobError, environment
from .stress import run_stress, worst

SEARCH_LOW = 4.87
SEARCH_HIGH = 5.07
STEPS = 10
T_TEST = 1e-6
T_RELEASE = 2e-6
FIRST_DWELL = 20e-6
STEP_DWELL = 10e-6
SWEEP_LOW = SEARCH_LOW - 0.05
SWEEP_HIGH = SEARCH_HIGH + 0.05
COARSE_STEP = 5e-3
FINE_STEP = 0.2e-3
FINE_MARGIN = 2 * COARSE_STEP


class SearchError(JobError):
    pass


def write_deck(path, header, netlist, root, vdd, vlogic):
    """The rail on its tester pins, VOUT forced through the pad."""
    body = f"""* Kahlift trip search
.include {header}
.include {netlist}
.include {os.path.join(root, 'spice', 'kahlift.spice')}

vvin vin_source 0 {vdd}
rvin vin_source vin 0.5
vvdd vdd_source 0 {vlogic}
rvdd vdd_source vdd 0.5
.param vlogic={vlogic} t_clock=0.5u
.include {os.path.join(root, 'benches', 'include', 'clock.spice')}
.include {os.path.join(root, 'benches', 'include', 'integration.spice')}
vvref vref_source 0 1.2
rvref vref_source vref 1k
cvref vref 0 2p
ibias 0 ibias 2u
rbias ibias 0 10meg
cbias ibias 0 2p
vreset reset_source 0 pwl(0 0 {T_RELEASE} 0 {T_RELEASE + 1e-9} {vlogic})
rreset reset_source reset_n 50
vtest1 test1 0 0
vtest0 test0_source 0 pwl(0 0 {T_TEST} 0 {T_TEST + 1e-9} {vlogic})
rtest0 test0_source test0 1k
rtap tap 0 1g
ctap tap 0 10p
ccmp cmp 0 1p
vforce force 0 dc {(SEARCH_LOW + SEARCH_HIGH) / 2}
rforce force vout 10

xdut vin vdd 0 vout clk vref ibias reset_n test1 test0 tap cmp kahlift
.end
"""
    with open(path, "w") as handle:
        handle.write(body)
    nodes = save_list(high_voltage_devices(path, [root]))
    with open(path) as handle:
        text = handle.read()
    probes = ["vout", "cmp", "tap", "xdut.above", "clk", "reset_n", SAMPLE_NODE]
    saves = "".join(f".save v({node})\n" for node in nodes + probes)
    with open(path, "w") as handle:
        handle.write(text.replace("\n.end\n", "\n" + saves + ".end\n"))


class Ngspice:
    """One interactive ngspice process fed through a pipe."""

    def __init__(self, deck, folder, log):
        self.log = log
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run("set num_threads=1", "set filetype=binary")

    def run(self, *commands):
        self.count += 1
        marker = f"batch_done_{self.count}"
        for command in commands:
            self.process.stdin.write(command + "\n")
        self.process.stdin.write(f"echo {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                return lines
            # stop at the first simulator error, so that no stale vector is read as a decision
            if "error" in line.lower():
                raise SearchError(f"ngspice: {line.strip()}")
            lines.append(line.strip())
        raise SearchError(f"ngspice ended during: {'; '.join(commands)}")

    def value(self, name, *commands):
        lines = self.run(*commands, f'echo "{name} = $&{name}"')
        for line in reversed(lines):
            if line.startswith(f"{name} = "):
                try:
                    return float(line.split("=", 1)[1])
                except ValueError:
                    break
        raise SearchError(f"ngspice gave no value for {name}")

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait(timeout=60)


def fine_window(coarse, low=SWEEP_LOW, step=FINE_STEP, margin=FINE_MARGIN):
    """Fine sweep around a coarse crossing, on the grid of a full sweep from low in steps of step."""
    start = low + step * math.floor((coarse - margin - low) / step + 1e-9)
    points = round(2 * margin / step)
    return round(start, 9), round(start + points * step, 9)


def crossing(spice, name, start, stop, step, level):
    """Forced level at which ABOVE first rises through level on one DC sweep of vforce.

    The measure is preset to -1 and must land inside the sweep, because a failed meas keeps the old value."""
    value = spice.value(name, f"dc vforce {start:.7f} {stop:.7f} {step:.7g}", f"let {name} = -1",
                        f"meas dc {name} when v(xdut.above)={level} rise=1")
    if not start <= value <= stop:
        raise SearchError(f"ABOVE does not rise between {start:.4f} and {stop:.4f} V")
    return value


def static_trip(spice, vlogic):
    """Forced VOUT at which the comparator decision rises, mux off and reset held.

    A coarse sweep finds the crossing and a fine one resolves it. Under the sign-off's HSPICE
    compatibility every DC point is a fresh operating point, so the fine sweep starts two coarse
    steps below the crossing and must find ABOVE low there."""
    level = vlogic / 2
    coarse = crossing(spice, "coarse_v", SWEEP_LOW, SWEEP_HIGH, COARSE_STEP, level)
    start, stop = fine_window(coarse)
    print(f"trip_search: coarse crossing {coarse:.4f} V, fine sweep {start:.4f} to {stop:.4f} V", flush=True)
    trip = crossing(spice, "static_v", start, stop, FINE_STEP, level)
    first = spice.value("first_above", "let first_above = v(xdut.above)[0]")
    if not first < level:
        raise SearchError(f"ABOVE is already high at {start:.4f} V, the start of the fine sweep")
    return trip


def search(spice, vlogic):
    """Binary search on CMP with a fixed count of settled steps."""
    low, high = SEARCH_LOW, SEARCH_HIGH
    level = (low + high) / 2
    stop = T_RELEASE + FIRST_DWELL
    spice.run(f"stop when time = {stop}", f"tran 10n {stop + STEPS * STEP_DWELL} 0 10n")
    for step in range(STEPS):
        cmp_level = spice.value("cmp_now", "let cmp_now = v(cmp)[length(v(cmp))-1]")
        above = cmp_level > vlogic / 2
        print(f"trip_search: step {step}, VOUT {level:.5f} V, CMP {'high' if above else 'low'}", flush=True)
        if above:
            high = level
        else:
            low = level
        level = (low + high) / 2
        stop += STEP_DWELL
        finish = ["resume"] if step == STEPS - 1 else [f"stop when time = {stop}", "resume"]
        spice.run(f"alter vforce dc = {level}", *finish)
    spice.run("write search.raw")
    return level


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    vlogic = float(environment("SIGNOFF_VLOGIC"))
    root = os.getcwd()

    deck = os.path.join(folder, "search.sp")
    write_deck(deck, header, netlist, root, vdd, vlogic)
    print(f"trip_search: VIN {vdd} V, VDD {vlogic} V, deck {deck}", flush=True)
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        spice = Ngspice(deck, folder, log)
        trip = static_trip(spice, vlogic)
        print(f"trip_search: static trip {trip:.5f} V", flush=True)
        found = search(spice, vlogic)
        spice.close()

    waves = read_raw(os.path.join(folder, "search.raw"))
    try:
        check_sample(waves, vlogic)
    except PostError as error:
        raise SearchError(str(error)) from error
    print("trip_search: the sampling flip-flop changed only after falling CLK edges", flush=True)
    vgate, gate_device, vjunction, junction_device = worst(run_stress(deck, [waves], [root]))
    print(f"worst gate stress on {gate_device}, worst junction on {junction_device}")
    print(f"static_trip_mv = {1e3 * trip:.6g}")
    print(f"search_trip_mv = {1e3 * found:.6g}")
    print(f"search_error_mv = {1e3 * abs(found - trip):.6g}")
    print(f"vgate_max_v = {vgate:.6g}")
    print(f"vjunction_max_v = {vjunction:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
