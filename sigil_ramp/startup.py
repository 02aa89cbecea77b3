import argparse
import os

import numpy as np

from . import waveform

TOLERANCE = 0.05
SUPPLY_FRACTION = 0.9
# a unit bias current well under the 0.5x corner spread means the block never started
STARTED_AMPS = 0.2e-6


def settle_time(time, supply, currents):
    """Seconds from the supply reaching 90 % to every current staying within 5 % of its final value."""
    if len(currents) == 0:
        raise waveform.WaveformError("no bias current to settle")
    for signal in [supply] + list(currents):
        if len(signal) != len(time):
            raise waveform.WaveformError(f"{len(signal)} samples against {len(time)} times")
    supply_final = supply[-1]
    reached = np.nonzero(supply >= SUPPLY_FRACTION * supply_final)[0]
    if len(reached) == 0:
        raise waveform.WaveformError("supply never reaches 90 % of its final value")
    t90 = time[reached[0]]
    settled = t90
    for current in currents:
        final = current[-1]
        if abs(final) < STARTED_AMPS:
            return time[-1] - t90, False
        outside = np.nonzero(np.abs(current / final - 1) > TOLERANCE)[0]
        if len(outside):
            last = outside[-1]
            if last == len(time) - 1:
                return time[-1] - t90, False
            settled = max(settled, time[last + 1])
    return settled - t90, True


# supply legs of the blocks on the bias lines
# The mirror's current also waits for the bench's reference to charge its gates, which is slower
# than the bias lines; it counts all the same, since a conversion needs it.
SOURCES = ("vbias_supply", "vota_supply", "vota_ground", "vcomparator_ground", "vmirror_ground")


def ramp_columns(ramp):
    return f"v(v{ramp})", [f"i(v.x{ramp}.{source})" for source in SOURCES]


def worst_startup(table, ramps):
    """Settling time of each supply ramp and the worst of them, in seconds."""
    each = {}
    for ramp in ramps:
        supply, names = ramp_columns(ramp)
        each[ramp] = settle_time(table["time"], table[supply], [table[name] for name in names])
    return each, max(seconds for seconds, _ in each.values())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="startup.dat")
    parser.add_argument("--ramps", default="fast,slow", help="names of the supply ramps in the column names")
    arguments = parser.parse_args()
    ramps = arguments.ramps.split(",")
    needed = ["time"]
    for ramp in ramps:
        supply, names = ramp_columns(ramp)
        needed += [supply] + names
    table = waveform.read(os.path.join(waveform.run_folder(), arguments.file), needed)
    each, worst = worst_startup(table, ramps)
    for ramp, (seconds, started) in each.items():
        if not started:
            print(f"note: {ramp} ramp, bias currents never settled within the record")
        print(f"startup_{ramp}_us = {seconds * 1e6:.4g}")
    waveform.emit("startup_us", worst * 1e6)


if __name__ == "__main__":
    waveform.main_guard(main)
