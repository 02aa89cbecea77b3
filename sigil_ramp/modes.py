import argparse
import collections
import os

from . import model, readout, waveform

Mode = collections.namedtuple("Mode", "clocks kelvins steps top")

# conversions after the calibration, in kelvin, as stepped in bench/modes_fine.sp and bench/modes_wide.sp;
# steps are taken from the 0.5 K code, top is the end of the mode's span
MODES = {
    "fine": Mode(64, (0, 0.5, 1, 2, 2.1), {"step_1k": 1, "step_2k": 2}, 2.1),
    "wide": Mode(16, (0, 0.5, 3.5, 7, 7.1), {"step_3k5": 3.5, "step_7k": 7}, 7.1),
}
# bench/modes_top.sp: in each mode, a calibration at 0 K and one conversion at the top of the span
TOP = ("fine", "wide")
RECORD_COLUMNS = readout.RECORD_COLUMNS + ["v(mode_stale)", "v(integrate)", "v(deintegrate)"]


def conversion_name(kelvin):
    """The name under which a conversion's code is printed, for example 0p5k for 0.5 K."""
    return f"{kelvin:g}k".replace(".", "p")


def integration_clocks(table, results):
    return readout.pulse_clocks(table, "v(integrate)", results, "integration")


def stale_flags(table, results):
    half = table["v(vdd)"].max() / 2
    return [int(waveform.at(table["time"], table["v(mode_stale)"], result.end + readout.SETTLE_SECONDS) > half)
            for result in results]


def figures(mode, results, clocks, stale):
    """Steps, clamps and flags of a calibration followed by one conversion at each of the mode's kelvins."""
    if len(results) != 1 + len(mode.kelvins):
        raise waveform.WaveformError(f"{len(results)} conversions, expected {1 + len(mode.kelvins)}")
    wrong = [(index + 1, count) for index, count in enumerate(clocks) if count != mode.clocks]
    if wrong:
        raise waveform.WaveformError(f"conversions integrate for other than {mode.clocks} clocks: {wrong}")
    calibration = results[0]
    code = dict(zip(mode.kelvins, (result.code for result in results[1:])))
    ends = [results[1 + mode.kelvins.index(kelvin)] for kelvin in (0, mode.top)]
    clipped = int(calibration.code <= 1 or calibration.overflow)
    clipped += sum(1 for result in ends if result.code in (0, model.CODE_MAX) or result.overflow)
    values = {"count_0k": calibration.code}
    values.update({name: code[kelvin] - code[0.5] for name, kelvin in mode.steps.items()})
    values.update({"code_0k": code[0], "code_top": code[mode.top], "clipped": clipped, "stale": sum(stale)})
    return values


def top_figures(results, clocks, stale):
    """Codes at the top of each mode's span, each after a calibration at 0 K in the same mode."""
    if len(results) != 2 * len(TOP):
        raise waveform.WaveformError(f"{len(results)} conversions, expected {2 * len(TOP)}")
    expected = [MODES[name].clocks for name in TOP for _ in range(2)]
    wrong = [(index + 1, count, want) for index, (count, want) in enumerate(zip(clocks, expected)) if count != want]
    if wrong:
        raise waveform.WaveformError(f"conversions integrate for other than their mode's clocks: {wrong}")
    values, clipped = {}, 0
    for index, name in enumerate(TOP):
        calibration, top = results[2 * index], results[2 * index + 1]
        clipped += int(calibration.code <= 1 or calibration.overflow)
        clipped += int(top.code in (0, model.CODE_MAX) or top.overflow)
        values[f"{name}_count_0k"] = calibration.code
        values[f"{name}_top"] = top.code
    values.update({"clipped": clipped, "stale": sum(stale)})
    return values


def main_top(table, results):
    names = [f"{name}_{kind}" for name in TOP for kind in ("calibration", conversion_name(MODES[name].top))]
    for name, result in zip(names, results):
        print(f"conversion_{name} = {result.code}")
        print(f"overflow_{name} = {int(result.overflow)}")
    for name, value in top_figures(results, integration_clocks(table, results), stale_flags(table, results)).items():
        waveform.emit(name, value)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=sorted(MODES) + ["top"])
    parser.add_argument("--file")
    arguments = parser.parse_args()
    default = "modes_top.dat" if arguments.mode == "top" else "modes.dat"
    table = waveform.read(os.path.join(waveform.run_folder(), arguments.file or default), RECORD_COLUMNS)
    results = readout.codes(table)
    if arguments.mode == "top":
        main_top(table, results)
        return
    mode = MODES[arguments.mode]
    names = ["calibration"] + [conversion_name(kelvin) for kelvin in mode.kelvins]
    for name, result in zip(names, results):
        print(f"conversion_{name} = {result.code}")
        print(f"overflow_{name} = {int(result.overflow)}")
    for name, value in figures(mode, results, integration_clocks(table, results), stale_flags(table, results)).items():
        waveform.emit(name, value)


if __name__ == "__main__":
    waveform.main_guard(main)
