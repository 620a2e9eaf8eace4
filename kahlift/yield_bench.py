"""Trip yield: the extracted core's spread and the process shift, then a long Monte Carlo on the model."""

import os
import re
import sys

import numpy as np

from . import model
from .spicejobs import Job, JobError, compose, environment, read_body, run_all

VREF = 1.2
SAMPLES = 60
DRAWS = 1_000_000
SEED = 20261223
WINDOW = 0.050
TARGET = 5.00
PROCESSES = ("ss", "ff")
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


def mismatch_header(text, seed):
    """The typical header with device mismatch switched on and this seed.

    The switch must be set ahead of the model files, because they read it as they are parsed."""
    if text.count(".param MC_MM_SWITCH=0") != 1:
        raise JobError("the header does not switch mismatch off exactly once")
    text, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text.replace(
        ".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"), flags=re.MULTILINE)
    if count != 1:
        raise JobError("the header does not set the seed exactly once")
    return text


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

    # Nominal trip and the process corners at typical supply and temperature
    jobs = {"nominal": Job("nominal", os.path.join(folder, "nominal"),
                           compose("Kahlift yield: nominal", header, netlist, root, {}, body))}
    for process in PROCESSES:
        path = os.path.join(folder, f"header_{process}.spice")
        with open(path, "w") as handle:
            handle.write(process_header(header_text, process))
        jobs[process] = Job(process, os.path.join(folder, process),
                            compose(f"Kahlift yield: {process}", path, netlist, root, {}, body))

    # Mismatch samples of the core, each with its own seed
    for seed in range(1, SAMPLES + 1):
        sample = os.path.join(folder, f"sample_{seed:03d}")
        os.makedirs(sample, exist_ok=True)
        path = os.path.join(sample, "header.spice")
        with open(path, "w") as handle:
            handle.write(mismatch_header(header_text, seed))
        jobs[seed] = Job(f"sample {seed}", sample, compose(f"Kahlift yield: sample {seed}", path, netlist, root, {}, body))
    run_all(list(jobs.values()), 2)

    results = {key: job.figures(FIGURES) for key, job in jobs.items()}
    nominal = results["nominal"]["trip_v"]
    samples = np.array([[results[seed]["trip_v"], results[seed]["ratio"]] for seed in range(1, SAMPLES + 1)])
    if np.ptp(samples[:, 0]) == 0:
        raise JobError("every mismatch sample gave the same trip, so mismatch did not reach the core")

    # Split each sample into its comparator offset and its divider ratio
    trips, ratios = samples[:, 0], samples[:, 1]
    offsets = ratios * trips - VREF
    shifts = [results[process]["trip_v"] - nominal for process in PROCESSES]
    shift_sigma = max(abs(shift) for shift in shifts) / 3
    print(f"yield: nominal trip {nominal:.5f} V, {SAMPLES} samples, trip sigma {1e3 * trips.std(ddof=1):.2f} mV, "
          f"process shifts {', '.join(f'{p} {1e3 * s:+.2f} mV' for p, s in zip(PROCESSES, shifts))}", flush=True)

    # Draw the trips on the model
    # The slow and fast corners are taken as three sigma of the process spread.
    drawn = model.draw_trips(offsets.mean(), offsets.std(ddof=1), ratios.mean(), ratios.std(ddof=1), shift_sigma,
                             VREF, DRAWS, SEED)
    np.save(os.path.join(folder, "trips.npy"), drawn)
    print(f"trip_mv = {1e3 * nominal:.6g}")
    print(f"trip_error_mv = {1e3 * (nominal - VREF / results['nominal']['ratio']):.6g}")
    print(f"core_sigma_mv = {1e3 * trips.std(ddof=1):.6g}")
    print(f"offset_sigma_mv = {1e3 * offsets.std(ddof=1) / ratios.mean():.6g}")
    print(f"ratio_sigma_ppm = {1e6 * ratios.std(ddof=1) / ratios.mean():.6g}")
    print(f"shift_sigma_mv = {1e3 * shift_sigma:.6g}")
    print(f"trip_sigma_mv = {1e3 * drawn.std():.6g}")
    print(f"trip_yield_pct = {model.trip_yield(drawn, nominal, WINDOW):.6g}")
    print(f"trip_yield_5v_pct = {model.trip_yield(drawn, TARGET, WINDOW):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except JobError as error:
        print(f"yield: {error}", file=sys.stderr)
        sys.exit(1)
