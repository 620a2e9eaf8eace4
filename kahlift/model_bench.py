"""Model bench: block parameters, the loop model and the rail on transistors at three supplies."""

import math
import os
import sys

import numpy as np

from . import model
from .post import regulation_figures
from .rawfile import read_raw
from .spicejobs import Job, JobError, compose, environment, read_body, run_all, wait

SUPPLIES = (3.0, 3.3, 3.6)
LOAD = "300u"
LOAD_A = 300e-6
VREF = 1.2
PAD_OHM = 10
FORCED = (4.85, 5.10)
OVERDRIVES = (0.003, 0.006, 0.012, 0.024, 0.048)
RESTS = (0.015, 0.030, 0.060)
SEGMENT = 1e-6
EDGE = 2e-9
NOISE_BAND = (1e3, 10e9)
SETTLE_S = 5e-6
MEASURE_S = 20e-6
SEED = 1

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
        f".tran 0.2n {len(levels) * SEGMENT:.6g} 0 0.2n",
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
    """Comparator noise from .noise at the trip, integrated over the band and referred to VOUT.

    The band runs from NOISE_BAND[0], below which noise counts as a drift of the trip, to far
    above the preamp's pole, because the decision samples PRE at the clock and so folds in all
    of the preamp's bandwidth. PRE noise is referred to VOUT by the static gain at the trip."""
    path = os.path.join(folder, "noise.txt")
    if not os.path.isfile(path):
        raise JobError(f"{path} was not written")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 4:
        raise JobError(f"{path}: expected four columns")
    frequency, density = table[:, 0], table[:, 3]
    band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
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


def build_parameters(vlogic, pump_run, idle_run, static_run, static_folder, latency_run, latency_names,
                     trip_source):
    vout, pre = transfer(static_folder)
    # The sweep runs the forcing source, so VOUT lies one pad drop below it
    vout = vout - PAD_OHM * vout / static_run["divider_ohm"]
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
    load = idle_run["load_a"]
    rail = model.Rail(
        output_capacitance_f=(load + idle_run["vout_start_v"] / static_run["divider_ohm"]) / idle_run["slope_v_per_s"],
        load_a=load,
        idle_vin_a=idle_run["vin_a"],
        idle_vdd_a=idle_run["vdd_a"],
        vdd_v=vlogic,
    )
    extras = {"pre_noise_v": pre_noise, "gain_at_trip": gain_at_trip}
    return model.Parameters(pump, sense, rail), extras


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vlogic = float(environment("SIGNOFF_VLOGIC"))
    root = os.getcwd()

    # Start the three rail transients
    rails = {}
    for vin in SUPPLIES:
        deck = compose(f"Kahlift model: rail at {vin} V", header, netlist, root, {"vdd": vin, "iload": LOAD},
                       read_body(root, "benches/regulation.sp"))
        rails[vin] = Job(f"rail {vin} V", os.path.join(folder, f"rail_{label(vin)}"), deck)
        rails[vin].start()

    # Run the block benches beside them, two at a time
    blocks = {}
    for vin in SUPPLIES:
        for name, body in (("static", "benches/model/sense_static.sp"), ("pump", "benches/model/pump_packets.sp"),
                           ("idle", "benches/model/rail_idle.sp")):
            values = {"vdd": vin}
            if name == "pump":
                values.update(vout_low=FORCED[0], vout_high=FORCED[1])
            deck = compose(f"Kahlift model: {name} at {vin} V", header, netlist, root, values, read_body(root, body))
            blocks[name, vin] = Job(f"{name} {vin} V", os.path.join(folder, f"{name}_{label(vin)}"), deck)
    run_all([blocks["static", vin] for vin in SUPPLIES], 2)

    statics, latency_names, trip_sources = {}, {}, {}
    for vin in SUPPLIES:
        statics[vin] = blocks["static", vin].figures(STATIC_FIGURES)
        trip = statics[vin]["trip_v"]
        trip_sources[vin] = trip + PAD_OHM * trip / statics[vin]["divider_ohm"]
        text, latency_names[vin] = latency_deck(trip_sources[vin], vlogic / 2)
        deck = compose(f"Kahlift model: latency at {vin} V", header, netlist, root, {"vdd": vin}, text)
        blocks["latency", vin] = Job(f"latency {vin} V", os.path.join(folder, f"latency_{label(vin)}"), deck)
    run_all([blocks[name, vin] for vin in SUPPLIES for name in ("pump", "idle", "latency")], 2)

    # Fit the model at each supply and read it back from its file
    results = {}
    for vin in SUPPLIES:
        parameters, extras = build_parameters(
            vlogic, blocks["pump", vin].figures(PUMP_FIGURES), blocks["idle", vin].figures(IDLE_FIGURES),
            statics[vin], blocks["static", vin].folder,
            blocks["latency", vin].figures([name for name, _, _, _ in latency_names[vin]]), latency_names[vin],
            trip_sources[vin])
        path = os.path.join(folder, f"parameters_{label(vin)}.json")
        model.save_parameters(parameters, path)
        parameters = model.load_parameters(path)
        trace = model.simulate(parameters, parameters.rail.load_a, SETTLE_S + MEASURE_S, seed=SEED)
        figures = model.loop_figures(parameters, trace, SETTLE_S, parameters.rail.load_a)
        results[vin] = (parameters, extras, figures)
        pump, sense = parameters.pump, parameters.sense
        print(f"model at {vin} V: R_out {pump.resistance_ohm:.0f} Ohm, V_open {pump.open_v:.3f} V, "
              f"C_out {parameters.rail.output_capacitance_f * 1e9:.3f} nF, trip {sense.trip_v:.4f} V, "
              f"latency at {1e3 * RESTS[-1]:.0f} mV depth and {1e3 * OVERDRIVES[2]:.0f} mV overdrive "
              f"{sense.latency_rise_s[-1][2] * 1e9:.0f}/{sense.latency_fall_s[-1][2] * 1e9:.0f} ns, "
              f"noise {1e3 * sense.noise_v:.3f} mV",
              flush=True)

    # Check that the divider makes noise in the .noise run
    nominal = SUPPLIES[1]
    share, count = resistor_noise_share(blocks["static", nominal].folder, statics[nominal]["onoise_total_v"])
    if share <= 0:
        raise JobError("the divider's resistors make no noise in the .noise run")
    print(f"noise: {count} resistor contributions, {share:.1f} % of the PRE noise", flush=True)

    # Compare with the rail on transistors
    wait(rails.values())
    errors = []
    for vin in SUPPLIES:
        job = rails[vin]
        if job.process.returncode != 0:
            raise JobError(f"{job.name}: ngspice exited with {job.process.returncode} (see {job.log})")
        raw = os.path.join(job.folder, "rail.raw")
        if not os.path.isfile(raw):
            raise JobError(f"{raw} was not written")
        waves = read_raw(raw)
        rail = regulation_figures(waves, {"vdd": vin}, 25e-6, waves["time"][-1])
        parameters, extras, figures = results[vin]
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

    parameters, extras, _ = results[nominal]
    sense = parameters.sense
    print(f"trip_mv = {1e3 * sense.trip_v:.6g}")
    print(f"trip_error_mv = {1e3 * (sense.trip_v - VREF / sense.ratio):.6g}")
    print(f"comparator_noise_mv = {1e3 * sense.noise_v:.6g}")
    print(f"resistor_noise_pct = {share:.6g}")
    print(f"ripple_error_pct = {max(errors):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (JobError, model.ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
