import argparse
import os

from . import waveform

LSB_COULOMB = 6.25e-15
INTEGRATION_SECONDS = 32 / 20e6
# the held reset level is read this long before the first edge, clear of its switch glitch
GUARD_SECONDS = 2e-9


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


def charge_error(table, integration=INTEGRATION_SECONDS):
    """Charge error in percent and reset residue in LSB from one reset, integrate, reset record."""
    time = table["time"]
    reset_end, rise, fall, second_reset_end = phase_edges(table)
    held = min(reset_end, rise) - GUARD_SECONDS
    capacitor = table["v(out)"] - table["v(sum)"]
    capacitance = waveform.at(time, table["cbench"], held)
    if capacitance <= 0:
        raise waveform.WaveformError("bench capacitor value is not positive")
    swing = waveform.at(time, capacitor, fall) - waveform.at(time, capacitor, held)
    reference = integration * waveform.at(time, table["ipair"], held)
    if reference == 0:
        raise waveform.WaveformError("reference charge is zero")
    error_pct = 100 * abs(1 - capacitance * abs(swing) / abs(reference))
    residue = capacitance * abs(waveform.at(time, capacitor, second_reset_end - GUARD_SECONDS) - waveform.at(time, capacitor, held))
    return error_pct, residue / LSB_COULOMB


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="headroom.dat")
    arguments = parser.parse_args()
    path = os.path.join(waveform.run_folder(), arguments.file)
    table = waveform.read(path, ["time", "v(out)", "v(sum)", "v(integrate)", "v(reset)", "ipair", "cbench"])
    error_pct, residue_lsb = charge_error(table)
    waveform.emit("charge_error_pct", error_pct)
    waveform.emit("reset_residue_lsb", residue_lsb)


if __name__ == "__main__":
    waveform.main_guard(main)
