"""Kahlift main run: the whole rail through the load step at typical"""

import os
import subprocess
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kahlift.post import deck_parameters  # noqa: E402
from kahlift.rawfile import read_raw  # noqa: E402
from plots import SIZE, save  # noqa: E402

CONFIG = "signoff/kahlift.toml"


def main():
    build = sys.argv[1]
    os.makedirs(build, exist_ok=True)

    # Run the load step, the whole rail on transistors at typical
    command = ["signoff", "sim", CONFIG, "load_step", "--corner", "tt", "--out", build]
    print("main: the whole rail (sense core extracted, logic as its routed gates) from a settled start at "
          "10 uA, a step to 300 uA and back, at typical; about 2 to 4 minutes on one core", flush=True)
    print(f"main: {' '.join(command)}", flush=True)
    started = time.time()
    result = subprocess.run(command)
    print(f"main: the run took {time.time() - started:.0f} s", flush=True)
    if result.returncode != 0:
        return result.returncode

    # Plot VOUT with the load, and both bottom plates around the step up
    folder = os.path.join(build, "spec", "load_step", "tt")
    waves = read_raw(os.path.join(folder, "rail.raw"))
    step = deck_parameters(os.path.join(folder, "run.sp"))["t_up"]
    micro = 1e6 * waves["time"]
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(SIZE[0], 1.6 * SIZE[1]))
    whole.plot(micro, waves["v(vout)"], lw=0.7, label="VOUT")
    whole.axhspan(4.90, 5.10, color="0.85", label="5.00 V +-100 mV")
    whole.set_ylim(4.7, 5.2)
    whole.set_ylabel("VOUT (V)")
    load = whole.twinx()
    load.plot(micro, 1e6 * waves["i(vload)"], lw=0.8, color="tab:red")
    load.set_ylabel("load (uA)", color="tab:red")
    load.set_ylim(0, 600)
    whole.set_title("Load step 10 to 300 uA and back, typical; transistors, sense core extracted")
    whole.legend(loc="lower left", fontsize=7)

    inside = (waves["time"] > step - 1e-6) & (waves["time"] < step + 3e-6)
    zoom.plot(micro[inside], waves["v(xdut.bota)"][inside], lw=0.6, label="BOTA")
    zoom.plot(micro[inside], waves["v(xdut.botb)"][inside], lw=0.6, label="BOTB")
    zoom.plot(micro[inside], waves["v(vout)"][inside], lw=0.9, color="k", label="VOUT")
    zoom.set_xlabel("time (us)")
    zoom.set_ylabel("V")
    zoom.set_title("Bottom plates and VOUT around the step up")
    zoom.legend(loc="lower right", fontsize=7)
    path = os.path.join(build, "load_step.png")
    save(figure, path, f"make main ({folder})")
    print(f"main: plot of VOUT and both bottom plates through the load step in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
