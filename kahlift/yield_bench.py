"""Trip yield: the extracted core's spread and the process spread, then a long Monte Carlo on the model."""

import math
import os
import re
import sys

import numpy as np

from . import model
from .spicejobs import Job, JobError, compose, environment, read_body, run_all

VREF = 1.2
SAMPLES = 60
PROCESS_SAMPLES = 10
DRAWS = 1_000_000
SEED = 20261223
WINDOW = 0.050
TARGET = 5.00
CONFIDENCE = 0.95
CORNERS = ("ss", "ff", "sf", "fs")
GLOBALS = ("sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc", "sw_vth0_sky130_fd_pr__pfet_g5v0d10v5_mc")
BODY = "benches/model/trip_sample.sp"
FIGURES = ("trip_v", "ratio")


def process_header(text, process):
    """The typical header with its transistor corner moved to another process.

    Supply, temperature, resistors and capacitors stay typical, so the shift is the process's alone."""
    swaps = (("parameters_fet_tt.spice", f"parameters_fet_{process}.spice"),
             ("/corners/tt.spice", f"/corners/{process}.spice"),
             ("/corners/tt/", f"/corners/{process}/"))
    for old, new in swaps:
        if text.count(old) != 1:
            raise JobError(f"the header does not name {old} exactly once")
        text = text.replace(old, new)
    return text


def switched_header(text, switch, seed):
    """The typical header with one of the kit's Monte Carlo switches on and this seed.

    The switch must be set ahead of the model files, because they read it as they are parsed."""
    line = f".param {switch}=0"
    if text.count(line) != 1:
        raise JobError(f"the header does not switch {switch} off exactly once")
    text, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text.replace(line, f".param {switch}=1"),
                          flags=re.MULTILINE)
    if count != 1:
        raise JobError("the header does not set the seed exactly once")
    return text


def mismatch_header(text, seed):
    return switched_header(text, "MC_MM_SWITCH", seed)


def process_mc_header(text, seed):
    return switched_header(text, "MC_PR_SWITCH", seed)


def process_sigmas(header_text):
    """Global threshold sigma of each g5v0d10v5 device, from the kit's process statistics.

    The kit lists them in the statistics block of models_global.spice, which ngspice does not run.
    Its parameter files hold these thresholds at zero under the process switch, and the switch
    draws the other global terms anew for each instance, so the divider's ratio moves as under
    mismatch. Each threshold is therefore stepped by one sigma for all devices of its kind."""
    paths = re.findall(r"^\.include\s+(\S*models_global\.spice)\s*$", header_text, flags=re.MULTILINE)
    if len(paths) != 1:
        raise JobError("the header does not include the kit's models_global.spice exactly once")
    try:
        with open(paths[0]) as handle:
            text = handle.read()
    except OSError as error:
        raise JobError(f"the kit's process statistics: {error}") from error
    sigmas = {}
    for name in GLOBALS:
        found = re.findall(rf"^\*\s+vary\s+{name}\s+dist=gauss\s+std=([0-9.eE+-]+)\*process_mc_factor\s*$", text,
                           flags=re.MULTILINE)
        if len(found) != 1:
            raise JobError(f"the kit's process statistics give no single sigma for {name}")
        sigmas[name] = float(found[0])
    return sigmas


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    if environment("SIGNOFF_PROCESS") != "tt":
        raise JobError("the trip yield is taken at the typical process")
    root = os.getcwd()
    body = read_body(root, BODY)
    with open(header) as handle:
        header_text = handle.read()
    sigmas = process_sigmas(header_text)

    def job(key, title, header_path, values=None):
        path = os.path.join(folder, key)
        return Job(title, path, compose(f"Kahlift yield: {title}", header_path, netlist, root, values or {}, body))

    def header_file(key, text):
        path = os.path.join(folder, f"header_{key}.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    # Nominal trip, and the corners for reference
    jobs = {"nominal": job("nominal", "nominal", header)}
    for process in CORNERS:
        jobs[process] = job(process, f"corner {process}", header_file(process, process_header(header_text, process)))

    # Global steps of one process sigma each way
    for name, sigma in sigmas.items():
        for sign in (1, -1):
            key = f"{name}_{'up' if sign > 0 else 'down'}"
            jobs[name, sign] = job(key, f"{name} {sign * sigma:+g}", header, {name: sign * sigma})

    # Process and mismatch samples, each with its own seed
    for seed in range(1, PROCESS_SAMPLES + 1):
        jobs["process", seed] = job(f"process_{seed:03d}", f"process sample {seed}",
                                    header_file(f"process_{seed:03d}", process_mc_header(header_text, seed)))
    for seed in range(1, SAMPLES + 1):
        jobs["mismatch", seed] = job(f"sample_{seed:03d}", f"mismatch sample {seed}",
                                     header_file(f"sample_{seed:03d}", mismatch_header(header_text, seed)))
    run_all(list(jobs.values()), 2)
    results = {key: job.figures(FIGURES) for key, job in jobs.items()}

    # Core mismatch, split into comparator offset and divider ratio
    nominal = results["nominal"]["trip_v"]
    samples = np.array([[results["mismatch", seed]["trip_v"], results["mismatch", seed]["ratio"]]
                        for seed in range(1, SAMPLES + 1)])
    if np.ptp(samples[:, 0]) == 0:
        raise JobError("every mismatch sample gave the same trip, so mismatch did not reach the core")
    trips, ratios = samples[:, 0], samples[:, 1]
    offsets = ratios * trips - VREF
    core_sigma = trips.std(ddof=1)

    # Process spread from the global steps, with the kit's process switch alone for reference
    steps = {name: 0.5 * (results[name, 1]["trip_v"] - results[name, -1]["trip_v"]) for name in sigmas}
    if not all(steps.values()):
        raise JobError("a threshold step left the trip unchanged, so it did not reach the models")
    process_sigma = math.sqrt(sum(step ** 2 for step in steps.values()))
    process_samples = np.array([[results["process", seed]["trip_v"], results["process", seed]["ratio"]]
                                for seed in range(1, PROCESS_SAMPLES + 1)])
    combined_sigma = math.sqrt(core_sigma ** 2 + process_sigma ** 2)
    core_bound = model.sigma_upper_bound(core_sigma, SAMPLES, CONFIDENCE)
    combined_bound = math.sqrt(core_bound ** 2 + process_sigma ** 2)

    print(f"yield: nominal trip {nominal:.5f} V, extracted core, DC sweep of the forced rail", flush=True)
    print(f"yield: {SAMPLES} mismatch samples of the extracted core, trip sigma {1e3 * core_sigma:.2f} mV "
          f"(upper {100 * CONFIDENCE:.0f} % bound {1e3 * core_bound:.2f} mV)")
    print("yield: process sigma from one kit sigma of each g5v0d10v5 threshold, "
          + ", ".join(f"{name} {sigmas[name]:g} moves the trip {1e3 * step:+.3f} mV" for name, step in steps.items()))
    ratio_spread = 1e6 * process_samples[:, 1].std(ddof=1) / process_samples[:, 1].mean()
    print(f"yield: the kit's process switch alone, {PROCESS_SAMPLES} samples, not used: trip sigma "
          f"{1e3 * process_samples[:, 0].std(ddof=1):.2f} mV, divider ratio sigma {ratio_spread:.0f} ppm, "
          f"which a global process shift can not give")
    print("yield: corners for reference, not used in the sigma: "
          + ", ".join(f"{process} {1e3 * (results[process]['trip_v'] - nominal):+.2f} mV" for process in CORNERS))

    # Draw the trips on the model
    drawn = model.draw_trips(offsets.mean(), offsets.std(ddof=1), ratios.mean(), ratios.std(ddof=1), process_sigma,
                             VREF, DRAWS, SEED)
    np.save(os.path.join(folder, "trips.npy"), drawn)
    drawn_yield = model.trip_yield(drawn, nominal, WINDOW)
    closed = model.normal_yield(combined_sigma, WINDOW)
    bound = model.normal_yield(combined_bound, WINDOW)
    print(f"yield: closed form 2 Phi({1e3 * WINDOW:.0f} mV / sigma) - 1 is {closed:.4f} % at {1e3 * combined_sigma:.2f} mV "
          f"and {bound:.4f} % at the bound {1e3 * combined_bound:.2f} mV; {DRAWS} draws give {drawn_yield:.4f} %, "
          f"which {SAMPLES} samples resolve to two decimals at most")
    print(f"yield: draws' mean {1e3 * drawn.mean():.2f} mV against the nominal trip {1e3 * nominal:.2f} mV "
          f"({1e3 * (drawn.mean() - nominal):+.2f} mV)")

    print(f"trip_mv = {1e3 * nominal:.6g}")
    print(f"trip_error_mv = {1e3 * (nominal - VREF / results['nominal']['ratio']):.6g}")
    print(f"core_sigma_mv = {1e3 * core_sigma:.6g}")
    print(f"core_sigma_bound_mv = {1e3 * core_bound:.6g}")
    print(f"offset_sigma_mv = {1e3 * offsets.std(ddof=1) / ratios.mean():.6g}")
    print(f"ratio_sigma_ppm = {1e6 * ratios.std(ddof=1) / ratios.mean():.6g}")
    print(f"process_sigma_mv = {1e3 * process_sigma:.6g}")
    print(f"combined_sigma_mv = {1e3 * combined_sigma:.6g}")
    print(f"combined_sigma_bound_mv = {1e3 * combined_bound:.6g}")
    print(f"draws_mean_error_mv = {1e3 * (drawn.mean() - nominal):.6g}")
    print(f"closed_form_yield_pct = {math.floor(100 * closed) / 100:.2f}")
    print(f"bound_yield_pct = {math.floor(100 * bound) / 100:.2f}")
    print(f"trip_yield_pct = {math.floor(100 * drawn_yield) / 100:.2f}")
    print(f"trip_yield_5v_pct = {math.floor(100 * model.trip_yield(drawn, TARGET, WINDOW)) / 100:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (JobError, ValueError) as error:
        print(f"yield: {error}", file=sys.stderr)
        sys.exit(1)
