"""Figures of the rail benches from the waveforms that a deck wrote."""

import argparse
import os
import re
import sys

import numpy as np

from . import waveform
from .rawfile import read_raw
from .stress import run_stress, worst

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
CLOCK_PERIOD = 100e-9
WINDOW = (4.90, 5.10)
TARGET = 5.00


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

    supply_in = -waves["i(vvin)"] * waves["v(vin)"] - waves["i(vvdd)"] * waves["v(vdd)"]
    supply_current = -waves["i(vvin)"] - waves["i(vvdd)"]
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
    t_up, t_down, t_stop, settle = need(parameters, "t_up", "t_down", "t_stop", "t_settle")
    means = [settled_mean(waves, parameters, begin, end)
             for begin, end in ((t_up - settle, t_up), (t_down - settle, t_down), (t_stop - settle, t_stop))]
    figures = {f"vout_{label}_v": mean for label, mean in zip(("light", "heavy", "back"), means)}
    figures["error_max_mv"] = 1e3 * max(abs(mean - TARGET) for mean in means)
    return figures, [waves]


def post_startup(folder, parameters):
    waves = load(folder, "rail.raw")
    vdd, release = need(parameters, "vdd", "t_release")
    bota_rise, _ = edges(waves, "xdut.bota", vdd / 2)
    starts = waveform.cycle_starts(bota_rise, CLOCK_PERIOD)
    time, vout = waves["time"], waves["v(vout)"]
    figures = {
        "startup_us": 1e6 * waveform.settle_time(time, vout, starts, release, *WINDOW),
        "precharge_v": float(np.interp(release, time, vout)),
    }
    return figures, [waves]


def post_startup_bias(folder, parameters):
    runs = [load(folder, name) for name in ("bias_absent.raw", "bias_late.raw")]
    figures = {f"vout_max_{label}_v": float(np.max(waves["v(vout)"])) for label, waves in zip(("absent", "late"), runs)}
    figures["vout_max_v"] = max(figures.values())
    return figures, runs


def post_test_modes(folder, parameters):
    (t_measure,) = need(parameters, "t_measure")
    runs = [load(folder, name) for name in ("mode_a.raw", "mode_b.raw")]
    figures = {}
    for label, waves in zip(("a", "b"), runs):
        mean = settled_mean(waves, parameters, t_measure, waves["time"][-1], f"xdut.bot{label}")
        figures[f"vout_mean_{label}_v"] = mean
    figures["vout_mean_v"] = max((figures["vout_mean_a_v"], figures["vout_mean_b_v"]), key=lambda v: abs(v - TARGET))
    return figures, runs


BENCHES = {
    "regulation": post_regulation,
    "load_step": post_load_step,
    "startup": post_startup,
    "startup_bias": post_startup_bias,
    "test_modes": post_test_modes,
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
    stress = run_stress(deck, runs, [arguments.folder, os.getcwd()])
    vgate, gate_device, vjunction, junction_device = worst(stress)
    figures["vgate_max_v"] = vgate
    figures["vjunction_max_v"] = vjunction
    print(f"worst gate stress on {gate_device}, worst junction on {junction_device}")
    rail_gate, rail_device, _, _ = worst(stress, "xdut.")
    figures["vgate_rail_max_v"] = rail_gate
    print(f"worst gate stress inside the rail on {rail_device}")
    figures["top_swing_max_v"] = max(top_swing(waves) for waves in runs)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
