"""Synthetic waveforms and raw files for the measurement tests."""

import numpy as np

PERIOD = 100e-9


def write_raw(path, vectors, binary=True):
    """Write vectors (name -> array, time first) as an ngspice raw file."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for point, row in enumerate(table):
                handle.write(f" {point}\t{row[0]:.15e}\n".encode())
                for value in row[1:]:
                    handle.write(f"\t{value:.15e}\n".encode())


def plate_waves(pulse_times, stop, swing=3.3, edge=1e-9, skew=0.0, step=0.5e-9):
    """BOTA and BOTB for clock pulses starting at pulse_times; BOTB falls skew after BOTA rises."""
    time = np.arange(0.0, stop, step)
    bota = np.zeros_like(time)
    for start in pulse_times:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - PERIOD / 2) / edge, 0, 1)
        bota += swing * (rise - fall)
    shifted = np.interp(time - skew, time, bota, left=0.0)
    botb = swing - shifted
    return time, bota, botb
