"""Figures of the rail benches from the waveforms that a deck wrote."""

import argparse
import os
import re
import sys

import numpy as np

from . import waveform
from .rawfile import read_raw
from .netlist import high_voltage_devices
from .stress import capacitor_voltages, merged_stress, worst

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
CLOCK_PERIOD = 100e-9
WINDOW = (4.90, 5.10)
TARGET = 5.00
STACK_NODES = ("xdut.xsense.kr1", "xdut.xsense.kr2", "xdut.xsense.ks1", "xdut.xsense.ks2", "xdut.xsense.ks3")
TRIP = 1.2 * 29 / 7
MIM_RATED_V = 5.0
START_TOLERANCE = 5e-3
SAMPLE_NODE = "xdut.xctrl.sample"
CLOCK_TO_SAMPLE = 25e-9
CLOCK_EDGE = 2e-9
OPERATING_POINT_FAILURES = ("Transient op", "gmin stepping failed", "source stepping failed", "iteration limit",
                            "No Convergence", "non-convergence", "Timestep too small")


class PostError(ValueError):
    pass


def spice_number(text):
    """Value of a SPICE number such as 300u, 1.5meg or 2e-6."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise PostError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def deck_parameters(deck):
    """Plain numeric .param values of a deck; expressions are left out."""
    values = {}
    with open(deck) as handle:
        for line in handle:
            if not line.lower().startswith(".param"):
                continue
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line[6:]):
                try:
                    values[name.lower()] = spice_number(value)
                except PostError:
                    pass
    return values


def need(parameters, *names):
    missing = [name for name in names if name not in parameters]
    if missing:
        raise PostError(f"deck parameters missing: {', '.join(missing)}")
    return [parameters[name] for name in names]


def initial_conditions(deck, parameters):
    """(node, volts) of every .ic entry of a deck, or of a list of its lines; a value is a number or {parameter}."""
    entries = []
    if isinstance(deck, (list, tuple)):
        lines = deck
    else:
        with open(deck) as handle:
            lines = handle.readlines()
    for line in lines:
        if not line.lower().startswith(".ic "):
            continue
        for node, value in re.findall(r"v\(([^)]+)\)\s*=\s*(\S+)", line[4:], flags=re.IGNORECASE):
            name = value.strip("{}").lower()
            if value.startswith("{"):
                (volts,) = need(parameters, name)
            else:
                volts = spice_number(value)
            entries.append((node.lower(), volts))
    return entries


def check_settled_start(log_text, entries, waves):
    """A settled run must start from a converged operating point, each .ic node where it was set and VOUT below
    the trip; anything else raises.

    A failed operating point silently becomes a transient one in ngspice and leaves latches unset."""
    if "Initial Transient Solution" not in log_text:
        raise PostError("the run printed no initial transient solution")
    for failure in OPERATING_POINT_FAILURES:
        if failure.lower() in log_text.lower():
            raise PostError(f"the operating point did not converge cleanly: {failure!r} in the log")
    if not any(node == "vout" for node, _ in entries):
        raise PostError("a settled run must set VOUT with .ic")
    for node, volts in entries:
        key = f"v({node})"
        if key not in waves:
            raise PostError(f"{node} has an initial condition but was not saved")
        start = float(waves[key][0])
        if abs(start - volts) > START_TOLERANCE:
            raise PostError(f"{node} began at {start:.4f} V, not at its initial condition {volts:.4f} V")
    if waves["v(vout)"][0] >= TRIP:
        raise PostError(f"VOUT began at {waves['v(vout)'][0]:.4f} V, not below the trip {TRIP:.4f} V")


def sample_off_edge(waves, vlogic):
    """Times at which the sampling flip-flop's output changes other than just after a falling CLK edge.

    The flop samples on CLK falls, so its output may change only within CLOCK_TO_SAMPLE after one, or
    while RESET_N holds it clear. That allowance is half the low phase: ABOVE is asynchronous, and a
    master latch that closes as ABOVE crosses resolves late (10 ns seen at ss_cold), which is the
    circuit's own behaviour. A change up to CLOCK_EDGE ahead of the fall's middle is the same fall
    taken in one time step. A change anywhere else, such as at a rising edge, is an integrator event
    that sees both of the flop's latches open, and no figure may come from that run."""
    for node in ("clk", "reset_n", SAMPLE_NODE):
        if f"v({node})" not in waves:
            raise PostError(f"{node} was not saved")
    time, half = waves["time"], vlogic / 2
    falls = waveform.crossings(time, waves["v(clk)"], half, False)

    # Time each change by its first point past the threshold, because a long step that ends at a
    # rising edge would put an interpolated crossing anywhere inside it
    above = waves[f"v({SAMPLE_NODE})"] > half
    changes = time[1:][above[1:] != above[:-1]]
    held = np.interp(changes, time, waves["v(reset_n)"]) < half
    if len(falls) == 0:
        return changes[~held]
    nearest = falls[np.abs(changes[:, None] - falls[None, :]).argmin(axis=1)] if len(changes) else changes
    after_fall = changes - nearest
    return changes[~held & ((after_fall < -CLOCK_EDGE) | (after_fall > CLOCK_TO_SAMPLE))]


def check_sample(waves, vlogic):
    """Raise unless the sampling flip-flop changed only after falling CLK edges or in reset."""
    events = sample_off_edge(waves, vlogic)
    if len(events):
        raise PostError(f"the sampling flip-flop changed away from a falling CLK edge at "
                        f"{', '.join(f'{1e6 * when:.4f} us' for when in events)}")


def analysis_seconds(log_text):
    """ngspice's analysis time summed over the runs of a deck, each printed by rusage after its run."""
    values = [float(value) for value in re.findall(r"^Total analysis time \(seconds\) = (\S+)", log_text, re.MULTILINE)]
    if not values:
        raise PostError("the log holds no analysis time: each run must be followed by rusage")
    return sum(values)


def load(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise PostError(f"{path} was not written")
    return read_raw(path)


def edges(waves, node, level):
    signal = waves[f"v({node})"]
    time = waves["time"]
    return (waveform.crossings(time, signal, level, True), waveform.crossings(time, signal, level, False))


def top_swing(waves):
    """Largest voltage between the two top plates, the gate drive of the switches."""
    return float(np.max(np.abs(waves["v(xdut.xpump.topb)"] - waves["v(xdut.xpump.topa)"])))


def cycle_window(rising, begin, end):
    """First and last cycle start inside [begin, end], from one bottom plate's rising edges."""
    return waveform.window_cycles(waveform.cycle_starts(rising, CLOCK_PERIOD), begin, end)


def regulation_figures(waves, parameters, begin, end):
    """Mean, ripple, efficiency, supply current, burst length and skew over whole skip cycles."""
    (vdd,) = need(parameters, "vdd")
    time, vout = waves["time"], waves["v(vout)"]
    bota_rise, bota_fall = edges(waves, "xdut.bota", vdd / 2)
    botb_rise, botb_fall = edges(waves, "xdut.botb", vdd / 2)
    first, last = cycle_window(bota_rise, begin, end)

    # Count the reset driver too, because RESET_N held high feeds its pull-down
    supply_in = (-waves["i(vvin)"] * waves["v(vin)"] - waves["i(vvdd)"] * waves["v(vdd)"]
                 - waves["i(vreset)"] * waves["v(reset_source)"])
    supply_current = -waves["i(vvin)"] - waves["i(vvdd)"] - waves["i(vreset)"]
    output = waves["i(vload)"] * vout
    power_in = waveform.interval_mean(time, supply_in, first, last)
    power_out = waveform.interval_mean(time, output, first, last)
    if power_in <= 0:
        raise PostError("no input power drawn")

    figures = {
        "vout_mean_v": waveform.interval_mean(time, vout, first, last),
        "ripple_mv": 1e3 * waveform.interval_span(time, vout, first, last),
        "efficiency_pct": 100 * power_out / power_in,
        "iq_ua": 1e6 * waveform.interval_mean(time, supply_current, first, last),
        "burst_packets": waveform.burst_packets(bota_rise, bota_fall, CLOCK_PERIOD, first, last),
        "skew_ns": 1e9 * max(waveform.skew(bota_rise, botb_fall, first, last),
                             waveform.skew(bota_fall, botb_rise, first, last)),
        "cycle_us": 1e6 * (last - first),
    }
    return figures


def settled_mean(waves, parameters, begin, end, plate="xdut.bota"):
    (vdd,) = need(parameters, "vdd")
    rising, _ = edges(waves, plate, vdd / 2)
    first, last = cycle_window(rising, begin, end)
    return waveform.interval_mean(waves["time"], waves["v(vout)"], first, last)


def post_regulation(folder, parameters):
    waves = load(folder, "rail.raw")
    (t_measure,) = need(parameters, "t_measure")
    figures = regulation_figures(waves, parameters, t_measure, waves["time"][-1])
    return figures, [waves]


def post_load_step(folder, parameters):
    waves = load(folder, "rail.raw")
    t_up, t_down, t_stop, settle, settle_heavy = need(parameters, "t_up", "t_down", "t_stop", "t_settle",
                                                      "t_settle_heavy")
    windows = ((t_up - settle, t_up), (t_down - settle_heavy, t_down), (t_stop - settle, t_stop))
    means = [settled_mean(waves, parameters, begin, end) for begin, end in windows]
    figures = {f"vout_{label}_v": mean for label, mean in zip(("light", "heavy", "back"), means)}
    figures["error_max_mv"] = 1e3 * max(abs(mean - TARGET) for mean in means)
    return figures, [waves]


def reset_current(waves, release, span=1e-6):
    """Mean current drawn from VIN over the last span before reset release."""
    return -waveform.interval_mean(waves["time"], waves["i(vvin)"], release - span, release)


def stack_over_vin(waves):
    """Highest voltage of any leaker stack node above VIN."""
    missing = [node for node in STACK_NODES if f"v({node})" not in waves]
    if missing:
        raise PostError(f"stack nodes not saved: {', '.join(missing)}")
    return max(float(np.max(waves[f"v({node})"] - waves["v(vin)"])) for node in STACK_NODES)


def release_cycles(rising, release):
    """Cycle starts from the plate edges after reset release.

    A plate can follow the clock shifter once while the supplies ramp, and that edge must not
    make the start-up burst look like a skip cycle."""
    return waveform.cycle_starts(rising[rising >= release], CLOCK_PERIOD)


def post_startup(folder, parameters):
    waves = load(folder, "rail.raw")
    (release,) = need(parameters, "t_release")
    figures = {
        "startup_us": 1e6 * startup_after(waves, parameters, release),
        "precharge_v": float(np.interp(release, waves["time"], waves["v(vout)"])),
        "reset_vin_ma": 1e3 * reset_current(waves, release),
        "stack_over_vin_max_v": stack_over_vin(waves),
    }
    return figures, [waves]


def post_startup_bias(folder, parameters):
    """Highest VOUT while the bias is absent, and over the whole run once it arrives late."""
    waves = load(folder, "rail.raw")
    release, arrival = need(parameters, "t_release", "t_bias")
    if arrival < release + 20e-6:
        raise PostError("the bias must stay absent for at least 20 us after reset release")
    time, vout = waves["time"], waves["v(vout)"]
    if time[-1] <= arrival:
        raise PostError("the run ends before the bias arrives")
    figures = {
        "vout_max_absent_v": float(np.max(vout[time <= arrival])),
        "vout_max_late_v": float(np.max(vout[time > arrival])),
    }
    figures["vout_max_v"] = max(figures.values())
    return figures, [waves]


def startup_after(waves, parameters, release, end=None):
    """Start-up time from a reset release, over the cycles that start before end."""
    (vdd,) = need(parameters, "vdd")
    rising, _ = edges(waves, "xdut.bota", vdd / 2)
    if end is not None:
        rising = rising[rising < end]
    return waveform.settle_time(waves["time"], waves["v(vout)"], release_cycles(rising, release), release, *WINDOW)


def absent_supply_levels(waves, parameters, label, begin, end):
    """Mean levels of VOUT, the bottom plates, CMP and TAP while one supply is still absent."""
    figures = {}
    for node in ("vout", "xdut.bota", "xdut.botb", "cmp", "tap"):
        name = node.split(".")[-1]
        figures[f"{name}_{label}_v"] = waveform.interval_mean(waves["time"], waves[f"v({node})"], begin, end)
    return figures


def post_sequencing(folder, parameters):
    """Start-up after each supply order and after a second reset, and the pins while a supply is absent."""
    vdd_late = load(folder, "vdd_late.raw")
    vin_late = load(folder, "vin_late.raw")
    ramp, late, release, again, release_again = need(parameters, "t_ramp", "t_late", "t_release", "t_reset_again",
                                                     "t_release_again")
    if not (ramp < late and late + ramp < release < again < release_again < vdd_late["time"][-1]):
        raise PostError("the sequencing steps are not in time order")
    figures = {
        "startup_vdd_late_us": 1e6 * startup_after(vdd_late, parameters, release, again),
        "startup_again_us": 1e6 * startup_after(vdd_late, parameters, release_again),
        "startup_vin_late_us": 1e6 * startup_after(vin_late, parameters, release),
    }
    figures["startup_us"] = max(figures.values())
    figures.update(absent_supply_levels(vdd_late, parameters, "vdd_absent", ramp, late))
    figures.update(absent_supply_levels(vin_late, parameters, "vin_absent", ramp, late))
    return figures, [vdd_late, vin_late]


WALK = (("00", "t_release"), ("10", "t_branch_a"), ("11", "t_branch_b"), ("00", "t_normal"),
        ("01", "t_trip"), ("00", "t_trip_end"))
MODE_PLATE = {"00": "xdut.bota", "10": "xdut.bota", "11": "xdut.botb"}


def walk_segments(parameters):
    """(mode, start, end) of each step of the TEST walk, in order."""
    starts = need(parameters, *[name for _, name in WALK])
    (stop,) = need(parameters, "t_stop")
    ends = list(starts[1:]) + [stop]
    if any(end <= start for start, end in zip(starts, ends)):
        raise PostError("the TEST walk steps are not in time order")
    return [(mode, start, end) for (mode, _), start, end in zip(WALK, starts, ends)]


def walk_figures(waves, parameters):
    """Settled mean of each mode, the worst where a mode recurs, and the excursion after each TEST change.

    An excursion is the largest distance of VOUT from 5.00 V between one TEST change and the next."""
    (settle,) = need(parameters, "t_settle")
    time, vout = waves["time"], waves["v(vout)"]
    segments = walk_segments(parameters)
    means = {}
    for mode, start, end in segments:
        if settle > (end - start) * (1 + 1e-9):
            raise PostError(f"mode {mode} from {start:g} s is shorter than its settling window")
        if mode in MODE_PLATE:
            mean = settled_mean(waves, parameters, end - settle, end, MODE_PLATE[mode])
        else:
            mean = waveform.interval_mean(time, vout, end - settle, end)
        means.setdefault(mode, []).append(mean)

    figures = {f"vout_mean_{mode}_v": max(values, key=lambda v: abs(v - TARGET)) for mode, values in means.items()}
    for (before, _, _), (mode, start, end) in zip(segments, segments[1:]):
        inside = (time >= start) & (time <= end)
        figures[f"excursion_{before}_{mode}_mv"] = 1e3 * float(np.max(np.abs(vout[inside] - TARGET)))
    figures["vout_mean_v"] = max((figures["vout_mean_10_v"], figures["vout_mean_11_v"]), key=lambda v: abs(v - TARGET))
    return figures


def post_test_modes(folder, parameters):
    waves = load(folder, "rail.raw")
    return walk_figures(waves, parameters), [waves]


def logic_level(waves, node, vlogic, begin, end):
    """Mean of a logic node over [begin, end] as a share of the logic supply."""
    key = f"v({node})"
    if key not in waves:
        raise PostError(f"{node} was not saved")
    return waveform.interval_mean(waves["time"], waves[key], begin, end) / vlogic


def normal_mode_errors(waves, vlogic, begin, end):
    """Decoder outputs away from normal operation: EN_A and EN_B high, MUX_EN low."""
    wanted = {"xdut.en_a": 1.0, "xdut.en_b": 1.0, "xdut.mux_en": 0.0}
    return sum(abs(logic_level(waves, node, vlogic, begin, end) - level) > 0.1 for node, level in wanted.items())


def post_open_pins(folder, parameters):
    tests_open = load(folder, "tests_open.raw")
    all_open = load(folder, "all_open.raw")
    vlogic, release, t_measure = need(parameters, "vlogic", "t_release", "t_measure")
    stop = tests_open["time"][-1]
    held_stop = all_open["time"][-1]

    figures = regulation_figures(tests_open, parameters, t_measure, stop)
    figures = {name: figures[name] for name in ("vout_mean_v", "ripple_mv")}
    figures["normal_mode_errors"] = normal_mode_errors(tests_open, vlogic, t_measure, stop)
    for pin in ("test1", "test0"):
        figures[f"{pin}_open_v"] = float(np.max(tests_open[f"v({pin})"][tests_open["time"] >= release]))

    # With RESET_N open too, the clock must stay masked from t = 0, the supply ramp included
    figures["reset_open_pulses"] = len(waveform.crossings(all_open["time"], all_open["v(xdut.gclk)"], vlogic / 2,
                                                          True))
    figures["reset_n_open_v"] = float(np.max(all_open["v(reset_n)"][all_open["time"] >= release]))
    figures["vout_held_v"] = waveform.interval_mean(all_open["time"], all_open["v(vout)"], held_stop - 1e-6, held_stop)
    return figures, [tests_open, all_open]


BENCHES = {
    "regulation": post_regulation,
    "load_step": post_load_step,
    "startup": post_startup,
    "startup_bias": post_startup_bias,
    "test_modes": post_test_modes,
    "open_pins": post_open_pins,
    "sequencing": post_sequencing,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder: set SIGNOFF_DIR or pass --folder")

    deck = os.path.join(arguments.folder, "run.sp")
    parameters = deck_parameters(deck)
    print(f"post: {arguments.bench} in {arguments.folder}", flush=True)
    figures, runs = BENCHES[arguments.bench](arguments.folder, parameters)
    with open(os.path.join(arguments.folder, "run.log"), errors="replace") as handle:
        log_text = handle.read()
    (vlogic,) = need(parameters, "vlogic")
    for waves in runs:
        check_sample(waves, vlogic)
    print("post: the sampling flip-flop changed only after falling CLK edges")
    if parameters.get("settled") == 1:
        check_settled_start(log_text, initial_conditions(deck, parameters), runs[0])
        print("post: settled start, operating point converged and every .ic node began where it was set")
    devices = high_voltage_devices(deck, [arguments.folder, os.getcwd()])
    stress = merged_stress(devices, runs)
    vgate, gate_device, vjunction, junction_device = worst(stress)
    figures["vgate_max_v"] = vgate
    figures["vjunction_max_v"] = vjunction
    print(f"worst gate stress on {gate_device}, worst junction on {junction_device}")
    rail_gate, rail_device, _, _ = worst(stress, "xdut.")
    figures["vgate_rail_max_v"] = rail_gate
    print(f"worst gate stress inside the rail on {rail_device}")
    figures["top_swing_max_v"] = max(top_swing(waves) for waves in runs)

    # Report the MIM capacitors against the voltage up to which the kit states their model valid
    capacitors = capacitor_voltages(devices, runs)
    for (top, bottom), (volts, count) in sorted(capacitors.items()):
        print(f"capacitor {top} to {bottom}, {count} plates: {volts:.3f} V, "
              f"{1e3 * (volts - MIM_RATED_V):+.0f} mV against the model's {MIM_RATED_V} V")
    figures["vcap_max_v"] = max(volts for volts, _ in capacitors.values())
    figures["cpu_s"] = analysis_seconds(log_text)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
