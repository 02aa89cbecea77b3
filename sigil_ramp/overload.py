import argparse
import os

from . import readout, waveform

CONVERSIONS = ("2k_before", "8k", "2k_after")


def recovery(results):
    """2 K code after the over-range conversion minus the 2 K code before it."""
    if len(results) != len(CONVERSIONS):
        raise waveform.WaveformError(f"{len(results)} conversions, expected {len(CONVERSIONS)}")
    before, over, after = results
    if not over.overflow:
        raise waveform.WaveformError(f"the 8 K conversion did not set overflow (code {over.code})")
    # a clamped 2 K code would hide the difference
    for name, conversion in (("before", before), ("after", after)):
        if conversion.overflow:
            raise waveform.WaveformError(f"the 2 K conversion {name} the overload set overflow")
    return after.code - before.code


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="overload.dat")
    arguments = parser.parse_args()
    path = os.path.join(waveform.run_folder(), arguments.file)
    table = waveform.read(path, readout.RECORD_COLUMNS)
    results = readout.codes(table)
    for name, result in zip(CONVERSIONS, results):
        print(f"conversion_{name} = {result.code}")
        print(f"overflow_{name} = {int(result.overflow)}")
    waveform.emit("overload_recovery_lsb", recovery(results))


if __name__ == "__main__":
    waveform.main_guard(main)
