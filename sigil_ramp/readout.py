import argparse
import collections
import os

import numpy as np

from . import model, waveform

CONVERSIONS = ("calibration", "first", "0p5k", "2k", "3k5", "0k", "4k")
BITS = [f"v(code{bit})" for bit in range(7, -1, -1)]
# logic outputs that codes() reads from a record
RECORD_COLUMNS = ["time", "v(vdd)", "v(start)", "v(valid)", "v(overflow)"] + BITS
# the code register and valid change on the same edge, so the bits are read a little later
SETTLE_SECONDS = 10e-9
# integration clocks left out of the kickback fit at each end, where the switches move
EDGE_CLOCKS = 2

Conversion = collections.namedtuple("Conversion", "code overflow start end")


def codes(table):
    """Code, overflow, start and end time of each conversion, one per start pulse, in order."""
    time = table["time"]
    high = table["v(vdd)"].max()
    half = high / 2
    starts = waveform.crossings(time, table["v(start)"], half, +1)
    valid_rises = waveform.crossings(time, table["v(valid)"], half, +1)
    results = []
    for index, start in enumerate(starts):
        limit = starts[index + 1] if index + 1 < len(starts) else time[-1]
        ends = [t for t in valid_rises if start < t < limit]
        if not ends:
            raise waveform.WaveformError(f"conversion {index + 1} never asserts valid")
        end = ends[0]
        instant = end + SETTLE_SECONDS
        value = 0
        for name in BITS:
            value = 2 * value + (waveform.at(time, table[name], instant) > half)
        overflow = waveform.at(time, table["v(overflow)"], instant) > half
        results.append(Conversion(value, overflow, start, end))
    return results


def power_uw(table, first_start, last_end, current):
    time = table["time"]
    window = (time >= first_start) & (time <= last_end)
    if window.sum() < 2:
        raise waveform.WaveformError("no samples over the conversions")
    power = -table["v(vdd)"][window] * table[current][window]
    energy = np.trapezoid(power, time[window])
    return 1e6 * energy / (time[window][-1] - time[window][0])


def pulses(table, column, results, name):
    """Rise and fall of the single pulse of a control line inside each conversion."""
    time = table["time"]
    half = table["v(vdd)"].max() / 2
    rises = waveform.crossings(time, table[column], half, +1)
    falls = waveform.crossings(time, table[column], half, -1)
    edges = []
    for index, conversion in enumerate(results):
        rise = rises[(rises > conversion.start) & (rises < conversion.end)]
        fall = falls[(falls > conversion.start) & (falls < conversion.end)]
        if len(rise) != 1 or len(fall) != 1 or fall[0] < rise[0]:
            raise waveform.WaveformError(f"conversion {index + 1} has no single {name} pulse")
        edges.append((rise[0], fall[0]))
    return edges


def pulse_clocks(table, column, results, name):
    """Length in whole clocks of the single pulse of a control line inside each conversion."""
    return [int(round((fall - rise) / model.CLOCK_SECONDS)) for rise, fall in pulses(table, column, results, name)]


def deintegration_counts(table, results):
    """Raw count of each conversion, as the number of clocks that deintegrate is high."""
    return pulse_clocks(table, "v(deintegrate)", results, "de-integration")


def kickback_uv(table, results):
    """Largest step of the integrator output off a smooth ramp while integrating, over every conversion.

    Each integration window, less two clocks at each end, is fitted with a parabola; what the fit leaves is
    disturbance from the clocked circuits.
    """
    time = table["time"]
    edge = EDGE_CLOCKS * model.CLOCK_SECONDS
    worst = 0.0
    for index, (rise, fall) in enumerate(pulses(table, "v(integrate)", results, "integration")):
        window = (time > rise + edge) & (time < fall - edge)
        if window.sum() < 10:
            raise waveform.WaveformError(f"conversion {index + 1}: {window.sum()} samples while integrating")
        seconds = time[window] - time[window][0]
        level = table["v(xcolumn.out)"][window]
        residue = level - np.polyval(np.polyfit(seconds, level, 2), seconds)
        worst = max(worst, float(np.abs(residue).max()))
    return 1e6 * worst


def staircase(results):
    if len(results) != len(CONVERSIONS):
        raise waveform.WaveformError(f"{len(results)} conversions, expected {len(CONVERSIONS)}")
    result = dict(zip(CONVERSIONS, results))
    code = {name: conversion.code for name, conversion in result.items()}
    # the logic counts the clock on which the comparator trips, so a calibration that ends at the
    # first decision reads 1 and has no pedestal left
    calibration = result["calibration"]
    clipped = int(calibration.code <= 1 or calibration.overflow)
    clipped += sum(1 for name in ("0k", "4k") if result[name].code in (0, 255) or result[name].overflow)
    return {
        "count_0k": code["calibration"],
        "step_2k": code["2k"] - code["0p5k"],
        "step_3k5": code["3k5"] - code["0p5k"],
        "code_0k": code["0k"],
        "code_4k": code["4k"],
        "clipped": clipped,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="column.dat")
    parser.add_argument("--current", default="i(vdd_source)", help="column of the analog supply current")
    arguments = parser.parse_args()
    path = os.path.join(waveform.run_folder(), arguments.file)
    table = waveform.read(path, RECORD_COLUMNS + [arguments.current, "v(integrate)", "v(deintegrate)", "v(xcolumn.out)"])
    results = codes(table)
    for name, result in zip(CONVERSIONS, results):
        print(f"conversion_{name} = {result.code}")
        print(f"overflow_{name} = {int(result.overflow)}")
    for name, value in staircase(results).items():
        waveform.emit(name, value)
    waveform.emit("first_count", deintegration_counts(table, results)[CONVERSIONS.index("first")])
    waveform.emit("kickback_uv", kickback_uv(table, results))
    waveform.emit("power_uw", power_uw(table, results[0].start, results[-1].end, arguments.current))


if __name__ == "__main__":
    waveform.main_guard(main)
