import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def write_record(path, columns):
    names = list(columns)
    length = len(columns[names[0]])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in range(length):
            handle.write(" " + " ".join(f"{columns[name][row]:.12e}" for name in names) + "\n")
    return str(path)


def write_raw(path, columns, title="test"):
    """An ngspice rawfile of one real plot in binary form, as ngspice's write gives it."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = [f"Title: {title}", "Date: Fri Dec 25 00:00:00  2026", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
        handle.write(data.astype("<f8").tobytes())
    return str(path)


CLOCK_SECONDS = 50e-9


def conversion_record(codes, spacing, offset, duration, tail, samples=10, overflow_at=(), valid_for=None):
    """Logic outputs of conversions started every `spacing` clocks from clock `offset`, each with valid rising
    `duration` clocks after its start and the code on the bus from then on."""
    time = np.arange((spacing * len(codes) + tail) * samples) * CLOCK_SECONDS / samples
    columns = {"time": time, "v(vdd)": np.full_like(time, 1.8)}
    start = np.zeros_like(time)
    valid = np.zeros_like(time)
    overflow = np.zeros_like(time)
    bus = np.zeros((8, len(time)))
    for index, code in enumerate(codes):
        begin = (offset + spacing * index) * CLOCK_SECONDS
        end = begin + duration * CLOCK_SECONDS
        start[(time >= begin) & (time < begin + CLOCK_SECONDS)] = 1.8
        if valid_for is None or index < valid_for:
            valid[(time >= end) & (time < end + 3 * CLOCK_SECONDS)] = 1.8
        later = time >= end
        for bit in range(8):
            bus[bit][later] = 1.8 * ((code >> bit) & 1)
        overflow[later] = 1.8 if index in overflow_at else 0.0
    columns.update({"v(start)": start, "v(valid)": valid, "v(overflow)": overflow})
    for bit in range(8):
        columns[f"v(code{bit})"] = bus[bit]
    return columns
