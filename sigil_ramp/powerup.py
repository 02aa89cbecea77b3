import os
import re

import numpy as np

from . import readout, waveform
from .runs import Runner, read_deck, run_side_by_side

DECK = "bench/powerup.sp"
RAMP_LINE = re.compile(r"^\.param ramp=\S+$", re.M)
# supply ramps of the two cases
# Each case is its own ngspice run in its own folder. In one deck both columns would share
# one time step, so each would pay for the other's clocked stretches as well.
RAMPS = {"1us": "1u", "100us": "100u"}
COLUMNS = readout.RECORD_COLUMNS + ["threshold"]
# half an LSB at the integrator output
THRESHOLD_BAND_VOLTS = 0.625e-3
# the clock restarts 10 clocks ahead of each calibration (bench/powerup.sp), so the threshold is read
# twice that ahead
QUIET_SECONDS = 1e-6


def case_deck(text, ramp):
    if len(RAMP_LINE.findall(text)) != 1:
        raise waveform.WaveformError(f"{DECK}: no single '.param ramp=' line")
    return RAMP_LINE.sub(f".param ramp={ramp}", text)


def calibration_error(results):
    """The first calibration's raw count minus the late one's, in LSB."""
    if len(results) != 2:
        raise waveform.WaveformError(f"{len(results)} conversions, expected 2 calibrations")
    first, late = results
    for name, conversion in (("first", first), ("late", late)):
        # the code is the raw count limited to 255, so a flagged count is no count at all
        if conversion.overflow:
            raise waveform.WaveformError(f"the {name} calibration overflowed")
    return first.code - late.code


def threshold_settling(table, valid, results):
    """Seconds from the supply valid to the threshold's last step outside half an LSB of its settled level.

    The clock and every conversion move the threshold by up to a millivolt through the preamplifier's input
    pair, so only the unclocked time up to the first calibration's lead-in counts, and the settled level is
    read before the late one's. A threshold still outside the band there reads as that whole time, with a note.
    """
    time = table["time"]
    threshold = table["threshold"]
    first, late = results
    end = first.start - QUIET_SECONDS
    window = (time >= valid) & (time <= end)
    if window.sum() < 2:
        raise waveform.WaveformError("no unclocked samples between the supply valid and the first calibration")
    final = waveform.at(time, threshold, late.start - QUIET_SECONDS)
    outside = np.nonzero(window & (np.abs(threshold - final) > THRESHOLD_BAND_VOLTS))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == np.nonzero(window)[0][-1]:
        print(f"note: threshold {1000 * (threshold[outside[-1]] - final):.3f} mV off its settled level before the first calibration")
        return float(end - valid)
    return float(time[outside[-1] + 1] - valid)


def worst(values):
    """The value of larger magnitude."""
    if not values:
        raise waveform.WaveformError("no case to pick from")
    return max(values, key=abs)


def case_figures(path, ramp_seconds):
    table = waveform.read(path, COLUMNS)
    results = readout.codes(table)
    error = calibration_error(results)
    return {
        "count_first": results[0].code,
        "count_late": results[1].code,
        "calibration_error_lsb": error,
        "threshold_settle_us": 1e6 * threshold_settling(table, ramp_seconds, results),
    }


def seconds(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    if not match:
        raise waveform.WaveformError(f"ramp {value} is not in microseconds")
    return float(match.group(1)) * 1e-6


def main():
    folder = waveform.run_folder()
    text = read_deck(DECK)

    # side by side as far as the cores that signoff grants the bench allow, one thread each
    runner = Runner(folder)
    runs = [runner.prepare(f"ramp_{name}", case_deck(text, ramp)) for name, ramp in RAMPS.items()]
    run_side_by_side(runs)

    each = {}
    for name, ramp in RAMPS.items():
        each[name] = case_figures(runner.path(f"ramp_{name}", "powerup.dat"), seconds(ramp))
    for name, figures in each.items():
        print(f"count_first_{name} = {figures['count_first']}")
        print(f"count_late_{name} = {figures['count_late']}")
        waveform.emit(f"calibration_error_{name}_lsb", figures["calibration_error_lsb"])
        waveform.emit(f"threshold_settle_{name}_us", figures["threshold_settle_us"])
    waveform.emit("calibration_error_lsb", worst([figures["calibration_error_lsb"] for figures in each.values()]))
    waveform.emit("threshold_settle_us", max(figures["threshold_settle_us"] for figures in each.values()))


if __name__ == "__main__":
    waveform.main_guard(main)
