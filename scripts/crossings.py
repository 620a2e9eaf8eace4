#!/usr/bin/env python3
"""Block benches at the crossings"""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "crossings"
NGSPICE = os.environ.get("NGSPICE", "ngspice")
WORKERS = 2

# Block decks name the kit at its usual place so that they also run alone.
# Every deck written here takes the kit from PDK_ROOT instead.
KIT_IN_DECKS = "/opt/pdk"

PRINT_LOCK = threading.Lock()

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
FAILURE_TEXT = re.compile(r"timestep too small.*|simulation\(s\) aborted|^error\b.*", re.IGNORECASE)


@dataclass
class Crossing:
    name: str
    process: str
    temp: float
    passives: str
    why: str
    vin: float | None = None
    vdd: float | None = None


@dataclass
class Target:
    figure: str
    reason: str
    low: object = None
    high: object = None
    above: object = None

    def bounds(self, vin, vdd):
        def value(bound):
            return bound(vin, vdd) if callable(bound) else bound
        return value(self.low), value(self.high), value(self.above)


@dataclass
class Bench:
    name: str
    blocks: str
    deck: str
    vin: float
    vdd: float
    supply_reason: str
    targets: list
    cells: list = field(default_factory=list)


# Crossings the three locked corners leave out
# Passives follow the transistors as in the locked corners (slow low, fast
# high, skewed nominal) except in the two passive crossings. VIN and VDD are
# the bench's own worst pair unless the crossing fixes them.
CROSSINGS = [
    Crossing("ss_hot", "ss", 125, "low", "slow transistors at 125 C"),
    Crossing("ff_cold", "ff", -40, "high", "fast transistors at -40 C"),
    Crossing("ff_hot_vin_low", "ff", 125, "high", "fast and hot at the low VIN", vin=3.0, vdd=1.98),
    Crossing("sf_cold", "sf", -40, "nominal", "slow NMOS, fast PMOS at -40 C"),
    Crossing("sf_hot", "sf", 125, "nominal", "slow NMOS, fast PMOS at 125 C"),
    Crossing("fs_cold", "fs", -40, "nominal", "fast NMOS, slow PMOS at -40 C"),
    Crossing("fs_hot", "fs", 125, "nominal", "fast NMOS, slow PMOS at 125 C"),
    Crossing("ss_cold_passives_high", "ss", -40, "high", "poly and MIM high with slow transistors"),
    Crossing("ff_hot_passives_low", "ff", 125, "low", "poly and MIM low with fast transistors"),
    Crossing("ss_cold_vdd_high", "ss", -40, "low", "logic supply high with VIN low", vin=3.0, vdd=1.98),
    Crossing("ff_hot_vdd_low", "ff", 125, "high", "logic supply low with VIN high", vin=3.6, vdd=1.62),
]


@dataclass
class Share:
    share: float
    supply: str

    def __call__(self, vin, vdd):
        return self.share * (vin if self.supply == "VIN" else vdd)

    def __str__(self):
        return f"{self.share:g} {self.supply}"


def fraction_of_vin(share):
    return Share(share, "VIN")


def fraction_of_vdd(share):
    return Share(share, "VDD")


# Benches, their worst supplies and their targets
BENCHES = [
    Bench("pump_open_loop", "pump", "benches/blocks/pump_open_loop.sp", 3.0, 1.62,
          "low VIN gives the least output", [
              Target("capability_ua", "budget: pump capability at 3.0 V into the 4.97 V trip", low=360),
              Target("rout_kohm", "budget: pump output resistance", high=2.75),
              Target("precharge_drop_v", "budget: VOUT precharged to VIN minus 0.4 to 0.6 V", high=0.6),
              Target("vgate_max_v", "specification's gate limit", high=5.5),
              Target("vjunction_max_v", "specification's junction limit", high=10.5),
          ]),
    Bench("phase_skew", "phase_gen, level_up", "benches/phase_skew.sp", 3.0, 1.62,
          "low supplies give the slowest edges", [
              Target("bota_rise_skew_ns", "budget: edge skew of BOTA against BOTB", low=-0.5, high=0.5),
              Target("bota_fall_skew_ns", "budget: edge skew of BOTA against BOTB", low=-0.5, high=0.5),
              Target("gap_a_ns", "break-before-make inside driver A", above=0),
              Target("gap_b_ns", "break-before-make inside driver B", above=0),
              Target("duty_error_ns", "clock shifter duty cycle, 4 % of the half period", low=-2, high=2),
          ], cells=["level_up", "phase_gen", "pump"]),
    Bench("level_shift", "level_up, level_down", "benches/blocks/level_shift.sp", 3.6, 1.62,
          "low VDD against high VIN is the latch's hardest flip", [
              Target("up_duty_error_ns", "clock shifter duty cycle, 4 % of the half period", low=-2, high=2),
              Target("up_delay_rise_ns", "a tenth of the 50 ns half period", high=5),
              Target("up_delay_fall_ns", "a tenth of the 50 ns half period", high=5),
              Target("up_out_high_v", "full swing on VIN", low=fraction_of_vin(0.9)),
              Target("up_out_low_v", "full swing on VIN", high=fraction_of_vin(0.1)),
              Target("down_delay_rise_ns", "a small share of the 150 ns loop latency", high=5),
              Target("down_delay_fall_ns", "a small share of the 150 ns loop latency", high=5),
          ]),
    Bench("comparator_dc", "sense", "benches/blocks/comparator_dc.sp", 3.0, 1.62,
          "low VIN leaves the input pair the least headroom", [
              Target("trip_mv", "trip centre row of the sign-off", low=4940, high=5000),
          ]),
    Bench("comparator_latency", "sense", "benches/blocks/comparator_latency.sp", 3.0, 1.62,
          "low VIN leaves the input pair the least headroom", [
              Target("tap_packet_rise_ns", "budget: loop latency for one packet at the tap", high=150),
              Target("tap_packet_fall_ns", "budget: loop latency for one packet at the tap", high=150),
          ]),
    Bench("comparator_nobias", "sense", "benches/blocks/comparator_nobias.sp", 3.6, 1.62,
          "the bias-loss rows run at 3.6 V", [
              Target("out_min_ratio", "OUT held at VIN keeps the pump masked", low=0.9),
              Target("above_min_v", "ABOVE held at VDD keeps the pump masked", low=fraction_of_vdd(0.9)),
          ]),
    Bench("test_mux_leak", "test_mux", "benches/blocks/test_mux_leak.sp", 3.6, 1.98,
          "high VIN gives the most leakage", [
              Target("mux_off_tap_shift_uv", "off leak, a tenth of the 1 mV tap allowance", high=100),
              Target("mux_on_pin_error_uv", "budget: trip search settles to 1 mV at the tap", high=1000),
              Target("mux_on_tap_shift_uv", "budget: trip search settles to 1 mV at the tap", high=1000),
          ]),
    Bench("ctrl_tran", "ctrl, level_up", "benches/blocks/ctrl_tran.sp", 3.6, 1.62,
          "low VDD slows the logic and the shifters most", [
              Target("gclk_errors", "every pass and mask as the sample asks", high=0),
              Target("runt_count", "no runt or clipped GCLK pulse", high=0),
              Target("mode_errors", "test decoder and enables in every mode", high=0),
              Target("gclk_reset_max_v", "GCLK held low in reset", high=fraction_of_vdd(0.1)),
              Target("gclk_trip_test_max_v", "GCLK held low in trip test", high=fraction_of_vdd(0.1)),
              Target("cmp_reset_max_v", "CMP cleared in reset", high=fraction_of_vdd(0.1)),
          ]),
]


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return root


def kit_lines(process, passives):
    """Model lines for one crossing, the way the sign-off corners load them."""
    combined = Path(kit_root()) / "sky130A" / "libs.tech" / "combined"
    parameter = {"low": "low", "high": "high", "nominal": "nom"}[passives]
    rescap = {"low": "low", "high": "high", "nominal": "typical"}[passives]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{parameter}.spice",
        f"continuous/parameters_cap_{parameter}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{rescap}__cap_{rescap}.spice",
        f"rescap/res_{rescap}__cap_{rescap}__lin.spice",
    ]
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise RuntimeError(f"kit file {path} is missing")
        lines.append(f".include {path}")
    return lines


def kit_path(path):
    """Move a path under the decks' kit location to PDK_ROOT."""
    if path.startswith(KIT_IN_DECKS + "/"):
        path = kit_root() + path[len(KIT_IN_DECKS):]
    return path


def absolute_includes(lines, deck_folder):
    result = []
    for line in lines:
        match = re.match(r"^(\.include|\.inc)\s+\"?([^\"\s]+)\"?\s*$", line, re.IGNORECASE)
        if match:
            path = kit_path(match.group(2))
            if not path.startswith("/"):
                path = str((deck_folder / path).resolve())
            if not Path(path).is_file():
                raise RuntimeError(f"included file {path} is missing")
            line = f"{match.group(1)} {path}"
        result.append(line)
    return result


def replace_once(lines, pattern, replacement, deck):
    hits = [index for index, line in enumerate(lines) if re.match(pattern, line)]
    if len(hits) != 1:
        raise RuntimeError(f"{deck} has {len(hits)} lines matching {pattern}, not one")
    index = hits[0]
    return lines[:index] + replacement + lines[index + 1:]


def write_deck(bench, crossing, vin, vdd):
    """Deck text for one bench at one crossing."""
    source = ROOT / bench.deck
    lines = source.read_text().splitlines()
    models = kit_lines(crossing.process, crossing.passives)

    # Plain block decks carry their corner in three lines
    if not bench.cells:
        lines = replace_once(lines, r"^\.lib\s+\S*sky130\.lib\.spice\s+\w+\s*$", models, bench.deck)
        lines = replace_once(lines, r"^\.param vdd_v=\S+ vin_v=\S+\s*$", [f".param vdd_v={vdd} vin_v={vin}"],
                             bench.deck)
        lines = replace_once(lines, r"^\.temp\s+\S+\s*$", [f".temp {crossing.temp}"], bench.deck)
        return "\n".join(absolute_includes(lines, source.parent)) + "\n"

    # Sign-off decks get models, supplies and cells as the sign-off gives them
    cells = [f".include {ROOT / 'spice' / (cell + '.spice')}" for cell in bench.cells]
    header = models + [f".temp {crossing.temp}", f".param vdd={vin}", f".param vlogic={vdd}"] + cells
    return "\n".join([lines[0]] + header + absolute_includes(lines[1:], source.parent)) + "\n"


@dataclass
class Run:
    crossing: Crossing
    bench: Bench
    vin: float
    vdd: float
    folder: Path
    figures: dict = field(default_factory=dict)
    failure: str = ""
    seconds: float = 0.0


def plan_runs(crossings, benches):
    runs = []
    for crossing in crossings:
        for bench in benches:
            vin = crossing.vin if crossing.vin is not None else bench.vin
            vdd = crossing.vdd if crossing.vdd is not None else bench.vdd
            runs.append(Run(crossing, bench, vin, vdd, RUNS / crossing.name / bench.name))
    return runs


def read_log(run):
    log = run.folder / "run.log"
    status = run.folder / "exit_status"
    if not log.is_file() or not status.is_file():
        run.failure = "the run left no log"
        return
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                run.figures[match.group(1)] = float(match.group(2))
            except ValueError:
                run.figures[match.group(1)] = math.nan
    code = status.read_text().strip()
    failures = [match.group(0)[:90] for match in map(FAILURE_TEXT.search, text.splitlines()) if match]
    if code != "0":
        run.failure = f"ngspice exited with {code}" + (f", {failures[0]}" if failures else "")
    elif failures:
        run.failure = failures[0]


def say(text):
    with PRINT_LOCK:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


def simulate(run, reuse):
    label = f"{run.crossing.name} {run.bench.name} (VIN {run.vin} V, VDD {run.vdd} V)"
    if reuse and (run.folder / "exit_status").is_file():
        read_log(run)
        say(f"reusing {label}")
        return run
    run.folder.mkdir(parents=True, exist_ok=True)
    for name in ("run.log", "exit_status"):
        (run.folder / name).unlink(missing_ok=True)
    try:
        deck = write_deck(run.bench, run.crossing, run.vin, run.vdd)
    except (OSError, RuntimeError) as error:
        run.failure = f"deck not written: {error}"
        say(f"failed {label}: {run.failure}")
        return run
    (run.folder / "run.sp").write_text(deck)
    say(f"running {label}")
    start = time.monotonic()
    with open(run.folder / "run.log", "w") as log:
        try:
            result = subprocess.run([NGSPICE, "-b", "run.sp"], cwd=run.folder, stdout=log,
                                    stderr=subprocess.STDOUT)
            code = result.returncode
        except OSError as error:
            log.write(f"error: {error}\n")
            code = "not started"
    (run.folder / "exit_status").write_text(f"{code}\n")
    run.seconds = time.monotonic() - start
    read_log(run)
    state = f"failed: {run.failure}" if run.failure else f"{len(run.figures)} figures"
    say(f"done {label} in {run.seconds:.0f} s, {state}")
    return run


def number(value):
    if value is None:
        return ""
    if not math.isfinite(value):
        return str(value)
    if abs(value) >= 1000:
        return f"{value:.6g}"
    return f"{value:.4g}"


def judge(run, target):
    """Value text, target text and verdict of one figure."""
    low, high, above = target.bounds(run.vin, run.vdd)
    wanted = describe(Target(target.figure, target.reason, low, high, above))
    if run.failure:
        return "none", wanted, f"missed (run failed: {run.failure})"
    value = run.figures.get(target.figure)
    if value is None:
        return "none", wanted, "missed (figure not printed)"
    met = math.isfinite(value)
    if above is not None:
        met = met and value > above
    if low is not None:
        met = met and value >= low
    if high is not None:
        met = met and value <= high
    return number(value), wanted, "met" if met else "missed"


def write_table(runs, output, crossings, benches):
    lines = [
        "# Block benches at the crossings",
        "",
        "This file is generated by `make crossings` (scripts/crossings.py). Do not edit it by hand.",
        "",
        "The three sign-off corners (tt, ss_cold and ff_hot) leave out combinations of process, "
        "temperature, passives and supplies that the specification's ranges allow. Each block's "
        "shortest bench was run once in ngspice at each crossing below, on the schematic netlists "
        "with nominal devices (no mismatch). A run that failed or left a figure out counts as missed. "
        "The targets come from the budgets of the Kahlift architecture and from each bench's own purpose.",
        "",
        "| Crossing | Transistors | Temperature | Poly and MIM | Supplies | Why |",
        "|---|---|---|---|---|---|",
    ]
    for crossing in crossings:
        supplies = (f"VIN {crossing.vin} V, VDD {crossing.vdd} V" if crossing.vin is not None
                    else "each bench's worst pair")
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.temp:g} C | {crossing.passives} "
                     f"| {supplies} | {crossing.why} |")
    lines += [
        "",
        "Where a crossing leaves the supplies open, each bench runs at the pair below.",
        "",
        "| Bench | Blocks | VIN | VDD | Reason |",
        "|---|---|---|---|---|",
    ]
    for bench in benches:
        lines.append(f"| {bench.name} | {bench.blocks} | {bench.vin} V | {bench.vdd} V | {bench.supply_reason} |")
    lines += [
        "",
        "## Targets",
        "",
        "| Bench | Figure | Target | Basis |",
        "|---|---|---|---|",
    ]
    for bench in benches:
        for target in bench.targets:
            lines.append(f"| {bench.name} | {target.figure} | {describe(target)} | {target.reason} |")
    rows = []
    misses = []
    for run in runs:
        for target in run.bench.targets:
            value, wanted, verdict = judge(run, target)
            row = (f"| {run.crossing.name} | {run.vin} V, {run.vdd} V | {run.bench.blocks} | "
                   f"{run.bench.name} | {target.figure} | {value} | {wanted} | {verdict} |")
            rows.append(row)
            if verdict != "met":
                misses.append(row)
    heading = ["| Crossing | VIN, VDD | Blocks | Bench | Figure | Value | Target | Result |",
               "|---|---|---|---|---|---|---|---|"]
    lines += ["", "## Results", "", f"{len(rows) - len(misses)} of {len(rows)} figures met their target, "
              f"{len(misses)} missed."]
    if misses:
        lines += ["", "These figures missed their target:", ""] + heading + misses
        lines += ["", "Every figure of every run:"]
    lines += [""] + heading + rows
    output.write_text("\n".join(lines) + "\n")
    return len(misses)


def describe(target):
    def text(bound):
        return str(bound) if isinstance(bound, Share) else number(bound)
    parts = []
    if target.above is not None:
        parts.append(f"above {text(target.above)}")
    if target.low is not None and target.high is not None:
        parts.append(f"{text(target.low)} to {text(target.high)}")
    elif target.low is not None:
        parts.append(f"at least {text(target.low)}")
    elif target.high is not None:
        parts.append(f"at most {text(target.high)}")
    return ", ".join(parts)


def main():
    parser = argparse.ArgumentParser(description="Run the block benches at the crossings and write the table.")
    parser.add_argument("output", type=Path, help="Markdown table to write")
    parser.add_argument("--crossing", action="append", help="run only this crossing (repeatable)")
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    parser.add_argument("-j", "--jobs", type=int, default=WORKERS, help="ngspice runs at a time")
    parser.add_argument("--reuse", action="store_true", help="judge finished runs again without simulating")
    arguments = parser.parse_args()

    crossings = [crossing for crossing in CROSSINGS
                 if not arguments.crossing or crossing.name in arguments.crossing]
    benches = [bench for bench in BENCHES if not arguments.bench or bench.name in arguments.bench]
    if not crossings or not benches:
        print("error: no crossing or bench matches", file=sys.stderr)
        return 2
    if not os.environ.get("PDK_ROOT"):
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 2

    # Run the longest benches first so that the workers finish together
    runs = plan_runs(crossings, benches)
    order = ["pump_open_loop", "ctrl_tran", "comparator_latency", "comparator_nobias", "test_mux_leak",
             "phase_skew", "comparator_dc", "level_shift"]
    queue = sorted(runs, key=lambda run: order.index(run.bench.name) if run.bench.name in order else len(order))
    print(f"{len(runs)} runs, {arguments.jobs} at a time, in {RUNS}", flush=True)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        list(pool.map(lambda run: simulate(run, arguments.reuse), queue))

    # Write the table
    missed = write_table(runs, arguments.output, crossings, benches)
    failed = sum(1 for run in runs if run.failure)
    print(f"wrote {arguments.output}: {failed} failed runs, {missed} missed figures", flush=True)
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
