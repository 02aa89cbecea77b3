import argparse
import collections
import math
import os
import re

import numpy as np

from . import model, waveform

LSB_COULOMB = 6.25e-15
# the integrate window may differ from whole clocks by its buffers' edges, never by this much
CLOCK_TOLERANCE = 0.1
# the held reset level is read this long before the first edge, clear of its switch glitch
GUARD_SECONDS = 2e-9
# output levels of the gain sweep in bench/headroom.sp, and the lowest that a conversion reaches
GAIN_LEVELS_MV = tuple(range(400, 1001, 50))
GAIN_FLOOR_MV = 440
GAIN_LINE = re.compile(r"^\s*ota_gain_db_at_(\S*?)mv\s*=(.*)$", re.MULTILINE)


def gain_curve(output):
    """OTA gain in dB at each output level of the sweep, in mV, from the deck's printed lines."""
    curve = {}
    for level, value in GAIN_LINE.findall(output):
        try:
            level_mv, gain_db = int(level), float(value)
        except ValueError:
            raise waveform.WaveformError(f"unparsed gain line 'ota_gain_db_at_{level}mv ={value}'") from None
        if not math.isfinite(gain_db):
            raise waveform.WaveformError(f"ota gain at {level_mv} mV is {value.strip()}")
        if level_mv in curve:
            raise waveform.WaveformError(f"ota gain at {level_mv} mV printed twice")
        curve[level_mv] = gain_db
    if sorted(curve) != sorted(GAIN_LEVELS_MV):
        missing = sorted(set(GAIN_LEVELS_MV) - set(curve))
        extra = sorted(set(curve) - set(GAIN_LEVELS_MV))
        raise waveform.WaveformError(f"ota gain sweep is missing levels {missing} and has others {extra} (mV)")
    return {level: curve[level] for level in GAIN_LEVELS_MV}


def least_gain(curve):
    """The least gain in dB over the output levels of a conversion."""
    return min(gain for level, gain in curve.items() if level > GAIN_FLOOR_MV)


def phase_edges(table):
    time = table["time"]
    high = table["v(integrate)"].max()
    if high <= 0:
        raise waveform.WaveformError("integrate control never rises")
    half = high / 2
    integrate_rise = waveform.crossings(time, table["v(integrate)"], half, +1)
    integrate_fall = waveform.crossings(time, table["v(integrate)"], half, -1)
    reset_fall = waveform.crossings(time, table["v(reset)"], half, -1)
    if len(integrate_rise) != 1 or len(integrate_fall) != 1:
        raise waveform.WaveformError("expected one integrate phase")
    first_reset_end = [t for t in reset_fall if t <= integrate_rise[0] + 5e-9]
    second_reset_end = [t for t in reset_fall if t > integrate_fall[0]]
    if not first_reset_end:
        raise waveform.WaveformError("no reset before the integrate phase")
    if not second_reset_end:
        raise waveform.WaveformError("no reset after the integrate phase (record truncated?)")
    return first_reset_end[-1], integrate_rise[0], integrate_fall[0], second_reset_end[0]


def integration_seconds(rise, fall):
    """The integrate window rounded to whole clocks."""
    clocks = (fall - rise) / model.CLOCK_SECONDS
    whole = round(clocks)
    if whole < 1 or abs(clocks - whole) > CLOCK_TOLERANCE:
        raise waveform.WaveformError(f"integrate window of {clocks:.3f} clocks is not a whole number of clocks")
    return whole * model.CLOCK_SECONDS


Integration = collections.namedtuple("Integration", "rise fall held seconds capacitance stored current reference")


def integration(table):
    """Edges, integration time, capacitance, charge stored over the integrate phase and the reference charge."""
    time = table["time"]
    reset_end, rise, fall, _ = phase_edges(table)
    seconds = integration_seconds(rise, fall)
    held = min(reset_end, rise) - GUARD_SECONDS
    capacitance = waveform.at(time, table["cbench"], held)
    if capacitance <= 0:
        raise waveform.WaveformError("bench capacitor value is not positive")
    capacitor = table["v(out)"] - table["v(sum)"]
    stored = capacitance * abs(waveform.at(time, capacitor, fall) - waveform.at(time, capacitor, held))
    current = waveform.at(time, table["ipair"], held)
    reference = seconds * current
    if reference == 0:
        raise waveform.WaveformError("reference charge is zero")
    return Integration(rise, fall, held, seconds, capacitance, stored, current, reference)


def charge_error(table):
    """Charge error in percent and reset residue in LSB from one reset, integrate, reset record."""
    time = table["time"]
    record = integration(table)
    second_reset_end = phase_edges(table)[3]
    error_pct = 100 * abs(1 - record.stored / abs(record.reference))
    capacitor = table["v(out)"] - table["v(sum)"]
    residue = record.capacitance * abs(waveform.at(time, capacitor, second_reset_end - GUARD_SECONDS)
                                       - waveform.at(time, capacitor, record.held))
    return error_pct, residue / LSB_COULOMB


def error_terms(table):
    """Step and other terms of the charge error, in percent of the reference charge.

    The step term is the charge that the pair gives or withholds because the junction leaves its reset level
    during the integrate phase. The other terms are what the capacitor receives apart from the pair's charge
    at the junction: switch edges, leakage, the junction's own step and the window.
    """
    time = table["time"]
    record = integration(table)
    window = (time >= record.rise) & (time <= record.fall)
    if window.sum() < 2:
        raise waveform.WaveformError("no samples in the integrate phase")
    inside = np.concatenate(([record.rise], time[window], [record.fall]))
    junction = np.concatenate(([waveform.at(time, table["ipair"], record.rise)], table["ipair"][window],
                               [waveform.at(time, table["ipair"], record.fall)]))
    delivered = np.trapezoid(junction, inside) + record.current * (record.seconds - (record.fall - record.rise))
    step_pct = 100 * abs(delivered - record.reference) / abs(record.reference)
    other_pct = 100 * abs(record.stored - abs(delivered)) / abs(record.reference)
    return step_pct, other_pct


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="headroom.dat")
    parser.add_argument("--log", default="run.log", help="the deck's output")
    arguments = parser.parse_args()
    log = os.path.join(waveform.run_folder(), arguments.log)
    if not os.path.exists(log):
        raise waveform.WaveformError(f"{log}: missing")
    with open(log) as handle:
        curve = gain_curve(handle.read())
    path = os.path.join(waveform.run_folder(), arguments.file)
    table = waveform.read(path, ["time", "v(out)", "v(sum)", "v(integrate)", "v(reset)", "ipair", "cbench"])
    clocks = round(integration(table).seconds / model.CLOCK_SECONDS)
    error_pct, residue_lsb = charge_error(table)
    step_pct, other_pct = error_terms(table)
    waveform.emit("integrate_clocks", clocks)
    waveform.emit("ota_gain_db_min", least_gain(curve))
    waveform.emit("charge_error_pct", error_pct)
    waveform.emit("step_term_pct", step_pct)
    waveform.emit("other_terms_pct", other_pct)
    waveform.emit("reset_residue_lsb", residue_lsb)


if __name__ == "__main__":
    waveform.main_guard(main)
