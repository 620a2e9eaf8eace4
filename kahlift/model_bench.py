"""Model bench: block parameters, the loop model and the rail on transistors."""

import argparse
import math
import os
import sys

import numpy as np

from . import model, waveform
from .post import (PostError, check_sample, check_settled_start, deck_parameters, initial_conditions, need,
                   regulation_figures)
from .rawfile import read_raw
from .spicejobs import Job, JobError, compose, environment, read_body, run_all, wait

SUPPLIES = (3.0, 3.3, 3.6)
LOAD = "300u"
VREF = 1.2
PAD_OHM = 10
FORCED = (4.85, 5.10)
OVERDRIVES = (0.003, 0.006, 0.012, 0.024, 0.048)
RESTS = (0.015, 0.030, 0.060)
SEGMENT = 1e-6
STEP_LIMIT = 0.5e-9
EDGE = 2e-9
NOISE_BAND = (1e3, 10e9)
SETTLE_S = 5e-6
MEASURE_S = 20e-6
SEED = 1
SPREAD_VIN = 3.6
SPREAD_CYCLES = 1000
PHASE_BINS = 20
QUANTILES = (0.5, 0.9, 0.99)
RAIL_DECK = "benches/regulation.sp"
SETTLED_INCLUDE = "benches/include/settled.spice"

PUMP_FIGURES = ("out_low_a", "out_high_a", "pump_low_a", "pump_high_a", "phase_low_a", "phase_high_a",
                "vdd_low_a", "vdd_high_a", "vout_low_v", "vout_high_v", "vin_low_v", "plate_rise_delay_s",
                "plate_fall_delay_s")
IDLE_FIGURES = ("slope_v_per_s", "load_a", "vin_a", "vdd_a", "vout_start_v", "vout_end_v")
STATIC_FIGURES = ("trip_v", "divider_ohm", "ratio", "pre_trip_v", "onoise_total_v")


def label(vin):
    return f"{round(10 * vin):02d}"


# Decks

def latency_deck(trip_source, logic_half):
    """VOUT steps through the trip from well below and well above, one overdrive at a time."""
    levels, tests = [], []
    for rest in RESTS:
        for overdrive in OVERDRIVES:
            levels += [trip_source - rest, trip_source + overdrive, trip_source + rest, trip_source - overdrive]
            tests += [None, ("rise", rest, overdrive), None, ("fall", rest, overdrive)]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        start = index * SEGMENT
        points += [(start, levels[index - 1]), (start + EDGE, levels[index])]
    points.append((len(levels) * SEGMENT, levels[-1]))
    pwl = " ".join(f"{time:.6g} {level:.6f}" for time, level in points)

    lines = [
        "* Kahlift model: sense core latency",
        "vvin vin 0 {vdd}",
        "vvdd vdd 0 {vlogic}",
        "vvref vref_source 0 1.2",
        "rvref vref_source vref 1k",
        "cvref vref 0 2p",
        "ibias 0 ibias 2u",
        "rbias ibias 0 10meg",
        "cbias ibias 0 2p",
        f"vforce force 0 pwl({pwl})",
        f"rforce force vout {PAD_OHM}",
        "xsense vout vin 0 vref ibias tapi out sense",
        "cwire_tapi tapi 0 25f",
        "cwire_out out 0 15f",
        "xshift vdd vin 0 out above level_down",
        "cwire_above above 0 10f",
        "cflop above 0 2f",
        ".save v(vout) v(above) v(out)",
        # A 0.5 ns step limit reads each latency within 0.1 ns of a 0.2 ns limit, in 40 % of the time
        f".tran {STEP_LIMIT:g} {len(levels) * SEGMENT:.6g} 0 {STEP_LIMIT:g}",
        ".control",
        "set num_threads=1",
        "run",
    ]
    names = []
    for index, test in enumerate(tests):
        if test is None:
            continue
        direction, rest, overdrive = test
        start = index * SEGMENT
        name = f"latency_{direction}_{round(rest * 1e3):02d}_{round(overdrive * 1e4):03d}"
        edge = "rise" if direction == "rise" else "fall"
        lines.append(f"meas tran {name}_at when v(above)={logic_half:.6g} {edge}=1 from={start:.6g}")
        lines.append(f"let {name}_s = {name}_at - {start:.6g}")
        lines.append(f'echo "{name}_s = $&{name}_s"')
        names.append((name + "_s", direction, rest, overdrive))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


# Figures from the runs

def noise_figures(folder, sense_transfer):
    """Comparator noise from .noise at the trip, integrated over the band, and the preamp's gain.

    The band runs from NOISE_BAND[0], below which noise counts as a drift of the trip, to far
    above the preamp's pole, because the decision samples PRE at the clock and so folds in all
    of the preamp's bandwidth. The gain is the slope of PRE against VOUT along the sweep."""
    path = os.path.join(folder, "noise.txt")
    if not os.path.isfile(path):
        raise JobError(f"{path} was not written")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 4:
        raise JobError(f"{path}: expected four columns")
    frequency, density = table[:, 0], table[:, 3]
    band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    if np.count_nonzero(band) < 2 or not np.all(np.isfinite(density[band])):
        raise JobError(f"{path}: fewer than two finite points inside the band")
    squared, points = density[band] ** 2, frequency[band]
    power = float(np.sum(np.diff(points) * (squared[1:] + squared[:-1]) / 2))
    vout, pre = sense_transfer
    gain = abs(np.gradient(pre, vout))
    return math.sqrt(power), gain


def resistor_noise_share(folder, total):
    """Share of the PRE noise that the divider's poly resistors make, from the .noise totals.

    level_down's fully-on NMOS gives the kit's NaN thermal noise, so the file is read with
    non-finite values allowed. That device lies after PRE, and only the resistors' own totals
    are required to be finite."""
    totals = read_raw(os.path.join(folder, "noise_total.raw"), finite=False)
    resistors = [name for name in totals if name.startswith("v(onoise_total_r.") and name.endswith("_thermal)")]
    if not resistors:
        raise JobError("the .noise run lists no resistor contribution")
    if not all(np.all(np.isfinite(totals[name])) for name in resistors):
        raise JobError("a resistor's noise total is not finite")
    if not total > 0:
        raise JobError("the total PRE noise is not positive")
    power = sum(float(totals[name][0]) ** 2 for name in resistors)
    return 100 * math.sqrt(power) / total, len(resistors)


def transfer(folder):
    path = os.path.join(folder, "transfer.txt")
    if not os.path.isfile(path):
        raise JobError(f"{path} was not written")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 10:
        raise JobError(f"{path}: expected a sweep of two columns")
    return table[:, 0], table[:, 1]


def output_from_forced(forced, divider_ohm):
    """VOUT behind the pad for a forcing level, the divider's current flowing through the pad."""
    return forced / (1 + PAD_OHM / divider_ohm)


def forced_from_output(vout, divider_ohm):
    return vout * (1 + PAD_OHM / divider_ohm)


def output_capacitance(idle, divider_ohm):
    """C_out from the droop with the pump held: the load and the divider discharge it.

    The divider's current is taken at the mean VOUT of the droop."""
    if not idle["slope_v_per_s"] > 0:
        raise JobError("VOUT did not fall while the pump was held")
    middle = 0.5 * (idle["vout_start_v"] + idle["vout_end_v"])
    return (idle["load_a"] + middle / divider_ohm) / idle["slope_v_per_s"]


def build_parameters(vlogic, pump_run, idle_run, static_run, static_folder, latency_run, latency_names):
    # The sweep runs the forcing source, so VOUT lies one pad drop below it
    forced, pre = transfer(static_folder)
    vout = output_from_forced(forced, static_run["divider_ohm"])
    pre_noise, gain = noise_figures(static_folder, (vout, pre))
    trip = static_run["trip_v"]
    gain_at_trip = float(np.interp(trip, vout, gain))
    pump = model.Pump(
        vin_v=pump_run["vin_low_v"],
        vout_low_v=pump_run["vout_low_v"],
        vout_high_v=pump_run["vout_high_v"],
        out_low_a=pump_run["out_low_a"],
        out_high_a=pump_run["out_high_a"],
        vin_low_a=pump_run["pump_low_a"] + pump_run["phase_low_a"],
        vin_high_a=pump_run["pump_high_a"] + pump_run["phase_high_a"],
        vdd_a=0.5 * (pump_run["vdd_low_a"] + pump_run["vdd_high_a"]),
        plate_rise_delay_s=pump_run["plate_rise_delay_s"],
        plate_fall_delay_s=pump_run["plate_fall_delay_s"],
    )
    tables = {}
    for direction in ("rise", "fall"):
        tables[direction] = tuple(tuple(latency_run[name] for name, kind, depth, _ in latency_names
                                        if kind == direction and depth == rest) for rest in RESTS)
    sense = model.Sense(
        trip_v=trip,
        divider_ohm=static_run["divider_ohm"],
        ratio=static_run["ratio"],
        depth_v=RESTS,
        overdrive_v=OVERDRIVES,
        latency_rise_s=tables["rise"],
        latency_fall_s=tables["fall"],
        noise_v=pre_noise / gain_at_trip,
    )
    rail = model.Rail(
        output_capacitance_f=output_capacitance(idle_run, static_run["divider_ohm"]),
        load_a=idle_run["load_a"],
        idle_vin_a=idle_run["vin_a"],
        idle_vdd_a=idle_run["vdd_a"],
        vdd_v=vlogic,
    )
    extras = {"pre_noise_v": pre_noise, "gain_at_trip": gain_at_trip}
    return model.Parameters(pump, sense, rail), extras


# Block runs and the fit

def block_job(name, vin, header, netlist, root, folder, body, values=None):
    values = dict(values or {}, vdd=vin)
    deck = compose(f"Kahlift model: {name} at {vin} V", header, netlist, root, values, body)
    return Job(f"{name} {vin} V", os.path.join(folder, f"{name}_{label(vin)}"), deck)


def fit(supplies, header, netlist, folder, vlogic, root):
    """Run the block benches at each supply, two at a time, and fit the model to them.

    Returns {vin: (parameters, extras)} and the static runs, each read back from its file."""
    static_body = read_body(root, "benches/model/sense_static.sp")
    pump_body = read_body(root, "benches/model/pump_packets.sp")
    idle_body = read_body(root, "benches/model/rail_idle.sp")

    # Static sweeps first, because the latency deck steps about their trip
    statics = {vin: block_job("static", vin, header, netlist, root, folder, static_body) for vin in supplies}
    run_all(list(statics.values()), 2)

    runs, latency_names = {}, {}
    for vin in supplies:
        figures = statics[vin].figures(STATIC_FIGURES)
        source = forced_from_output(figures["trip_v"], figures["divider_ohm"])
        text, latency_names[vin] = latency_deck(source, vlogic / 2)
        runs["pump", vin] = block_job("pump", vin, header, netlist, root, folder, pump_body,
                                      {"vout_low": FORCED[0], "vout_high": FORCED[1]})
        runs["idle", vin] = block_job("idle", vin, header, netlist, root, folder, idle_body)
        runs["latency", vin] = Job(f"latency {vin} V", os.path.join(folder, f"latency_{label(vin)}"),
                                   compose(f"Kahlift model: latency at {vin} V", header, netlist, root,
                                           {"vdd": vin}, text))
    run_all(list(runs.values()), 2)

    results, static_figures = {}, {}
    for vin in supplies:
        static_figures[vin] = statics[vin].figures(STATIC_FIGURES)
        latency = runs["latency", vin].figures([name for name, _, _, _ in latency_names[vin]])
        parameters, extras = build_parameters(
            vlogic, runs["pump", vin].figures(PUMP_FIGURES), runs["idle", vin].figures(IDLE_FIGURES),
            static_figures[vin], statics[vin].folder, latency, latency_names[vin])
        path = os.path.join(folder, f"parameters_{label(vin)}.json")
        model.save_parameters(parameters, path)
        results[vin] = (model.load_parameters(path), extras)
        pump, sense = results[vin][0].pump, results[vin][0].sense
        print(f"fit at {vin} V: R_out {pump.resistance_ohm:.0f} Ohm, V_open {pump.open_v:.3f} V (extracted pump), "
              f"C_out {results[vin][0].rail.output_capacitance_f * 1e9:.3f} nF (rail idle), "
              f"trip {sense.trip_v:.4f} V (extracted core, DC sweep), "
              f"latency at {1e3 * RESTS[-1]:.0f} mV depth and {1e3 * OVERDRIVES[2]:.0f} mV overdrive "
              f"{sense.latency_rise_s[-1][2] * 1e9:.0f}/{sense.latency_fall_s[-1][2] * 1e9:.0f} ns "
              f"(extracted core), noise {1e3 * sense.noise_v:.3f} mV (.noise estimate)", flush=True)
    return results, statics, static_figures


def model_loop(parameters):
    """The model's loop at the fitted load, without comparator noise, as the transistors run."""
    trace = model.simulate(parameters, parameters.rail.load_a, SETTLE_S + MEASURE_S, seed=SEED, noise=False)
    return model.loop_figures(parameters, trace, SETTLE_S, parameters.rail.load_a)


def spread_figures(spread):
    """Worst, quantiles and overall span of the skip cycles' ripple, in mV, and their count.

    The crossings that start the bursts must fill every phase bin of the clock period, or the
    worst may have missed the burst that runs one pulse longer."""
    ripples = np.asarray(spread.ripple_v, dtype=float)
    if len(ripples) < SPREAD_CYCLES:
        raise JobError(f"{len(ripples)} skip cycles where {SPREAD_CYCLES} are needed")
    if not np.all(np.isfinite(ripples)) or not math.isfinite(spread.span_v):
        raise JobError("a skip cycle's ripple is not finite")
    if len(spread.phase) != len(ripples) or len(spread.pulses) != len(ripples):
        raise JobError("the skip cycles' phases, bursts and ripples differ in number")
    counts, _ = np.histogram(spread.phase, bins=PHASE_BINS, range=(0.0, 1.0))
    if np.count_nonzero(counts) < PHASE_BINS or counts.sum() != len(ripples):
        raise JobError(f"the crossings fill {np.count_nonzero(counts)} of {PHASE_BINS} phase bins of the clock period")
    figures = {"ripple_worst_mv": 1e3 * float(ripples.max())}
    for share in QUANTILES:
        figures[f"ripple_q{round(100 * share):02d}_mv"] = 1e3 * float(np.quantile(ripples, share))
    figures["ripple_span_mv"] = 1e3 * spread.span_v
    figures["skip_cycles"] = len(ripples)
    return figures


# Benches

def mean_bench(header, netlist, folder, vlogic, root):
    """The model's mean output at the corner's supply, 300 uA, from the block runs alone."""
    vin = float(environment("SIGNOFF_VDD"))
    results, _, _ = fit((vin,), header, netlist, folder, vlogic, root)
    figures = model_loop(results[vin][0])
    print(f"model at {vin} V, {LOAD}: cycle model on parameters from the block runs")
    print(f"vout_mean_v = {figures['vout_mean_v']:.6g}")
    print(f"ripple_mv = {figures['ripple_mv']:.6g}")
    print(f"efficiency_pct = {figures['efficiency_pct']:.6g}")
    return 0


def print_spread(parameters):
    """Run the model over many skip cycles at SPREAD_VIN and print the ripple's distribution."""
    window = model_loop(parameters)

    # Spread the crossings over the clock period
    print(f"model at {SPREAD_VIN} V, {LOAD}: {SPREAD_CYCLES} skip cycles or more, each burst's trip crossing "
          f"at a phase drawn with seed {SEED}", flush=True)
    spread = model.ripple_spread(parameters, parameters.rail.load_a, SPREAD_CYCLES, SETTLE_S, seed=SEED)
    figures = spread_figures(spread)

    # Print the figures
    lengths, counts = np.unique(spread.pulses, return_counts=True)
    print("bursts: " + ", ".join(f"{count} of {length} pulses" for length, count in zip(lengths, counts)))
    print(f"figures ripple_*: cycle model on parameters from the block runs (power stage and sense core extracted), "
          f"ripple_window_mv over whole skip cycles from {SETTLE_S * 1e6:g} to {(SETTLE_S + MEASURE_S) * 1e6:g} us "
          f"without the spread")
    print(f"ripple_window_mv = {window['ripple_mv']:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def spread_bench(header, netlist, folder, vlogic, root):
    """The model's ripple over many skip cycles at 3.6 V, 300 uA, from block runs at the corner."""
    results, _, _ = fit((SPREAD_VIN,), header, netlist, folder, vlogic, root)
    print_spread(results[SPREAD_VIN][0])
    return 0


def check_rail_run(job, waves, vlogic, root):
    """Hold the model's rail runs to the rail benches' rules: a clean settled start, and a sampling
    flip-flop that changes only after falling CLK edges.

    The deck includes the settled start rather than holding it, so its parameters are read from there."""
    parameters = deck_parameters(job.deck)
    parameters.update(deck_parameters(os.path.join(root, SETTLED_INCLUDE)))
    with open(os.path.join(root, SETTLED_INCLUDE)) as handle:
        initial = [line for line in handle if line.lower().startswith(".ic ")]
    with open(job.log, errors="replace") as handle:
        log_text = handle.read()
    try:
        check_settled_start(log_text, initial_conditions(initial, parameters), waves)
        check_sample(waves, vlogic)
    except PostError as error:
        raise JobError(f"{job.name}: {error}") from error


def ripple_bench(header, netlist, folder, vlogic, root):
    """The model against the rail on transistors at three supplies."""
    rail_body = read_body(root, RAIL_DECK)
    (t_measure,) = need(deck_parameters(os.path.join(root, RAIL_DECK)), "t_measure")

    # Start the three rail transients
    rails = {}
    for vin in SUPPLIES:
        deck = compose(f"Kahlift model: rail at {vin} V", header, netlist, root, {"vdd": vin, "iload": LOAD},
                       rail_body)
        rails[vin] = Job(f"rail {vin} V", os.path.join(folder, f"rail_{label(vin)}"), deck)
        rails[vin].start()

    # Fit the model beside them
    results, statics, static_figures = fit(SUPPLIES, header, netlist, folder, vlogic, root)
    loops = {vin: model_loop(results[vin][0]) for vin in SUPPLIES}

    # Check that the divider makes noise in the .noise run
    nominal = SUPPLIES[1]
    share, count = resistor_noise_share(statics[nominal].folder, static_figures[nominal]["onoise_total_v"])
    if share <= 0:
        raise JobError("the divider's resistors make no noise in the .noise run")
    print(f"noise: {count} resistor contributions, {share:.1f} % of the PRE noise", flush=True)

    # Compare with the rail on transistors
    wait(rails.values())
    errors = []
    print(f"figures model_*: cycle model; rail_*: rail on transistors with the power stage and the sense core extracted, "
          f"whole skip cycles from {t_measure * 1e6:g} us (t_measure of {RAIL_DECK})")
    for vin in SUPPLIES:
        job = rails[vin]
        if job.process.returncode != 0:
            raise JobError(f"{job.name}: ngspice exited with {job.process.returncode} (see {job.log})")
        raw = os.path.join(job.folder, "rail.raw")
        if not os.path.isfile(raw):
            raise JobError(f"{raw} was not written")
        waves = read_raw(raw)
        check_rail_run(job, waves, vlogic, root)
        rail = regulation_figures(waves, {"vdd": vin}, t_measure, waves["time"][-1])
        figures = loops[vin]
        error = 100 * abs(figures["ripple_mv"] - rail["ripple_mv"]) / rail["ripple_mv"]
        errors.append(error)
        tag = label(vin)
        print(f"model_ripple_{tag}_mv = {figures['ripple_mv']:.6g}")
        print(f"rail_ripple_{tag}_mv = {rail['ripple_mv']:.6g}")
        print(f"model_mean_{tag}_v = {figures['vout_mean_v']:.6g}")
        print(f"rail_mean_{tag}_v = {rail['vout_mean_v']:.6g}")
        print(f"model_efficiency_{tag}_pct = {figures['efficiency_pct']:.6g}")
        print(f"rail_efficiency_{tag}_pct = {rail['efficiency_pct']:.6g}")
        print(f"ripple_error_{tag}_pct = {error:.6g}")

    # Give the ripple's distribution from the fit at the high supply too
    print_spread(results[SPREAD_VIN][0])

    sense = results[nominal][0].sense
    print(f"figures trip_mv and trip_error_mv: extracted core, DC sweep at {nominal} V; "
          f"comparator_noise_mv: .noise estimate referred to VOUT")
    print(f"trip_mv = {1e3 * sense.trip_v:.6g}")
    print(f"trip_error_mv = {1e3 * (sense.trip_v - VREF / sense.ratio):.6g}")
    print(f"comparator_noise_mv = {1e3 * sense.noise_v:.6g}")
    print(f"resistor_noise_pct = {share:.6g}")
    print(f"ripple_error_pct = {max(errors):.6g}")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the loop model to block runs and compare it with the rail.")
    only = parser.add_mutually_exclusive_group()
    only.add_argument("--mean", action="store_true", help="only the model's mean output at the corner's supply")
    only.add_argument("--spread", action="store_true",
                      help=f"only the model's ripple over {SPREAD_CYCLES} skip cycles at {SPREAD_VIN} V, "
                           "the trip crossing spread over the clock period")
    options = parser.parse_args(arguments)
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vlogic = float(environment("SIGNOFF_VLOGIC"))
    bench = mean_bench if options.mean else spread_bench if options.spread else ripple_bench
    return bench(header, netlist, folder, vlogic, os.getcwd())


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (JobError, model.ParameterError, waveform.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
