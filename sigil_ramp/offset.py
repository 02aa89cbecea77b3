import argparse
import os

from . import waveform

# 40 uS over 1.6 us plus 5 pF of charge per volt of ota offset, in LSB of 6.25 fC
LSB_PER_VOLT_OF_OFFSET = (40e-6 * 1.6e-6 + 5e-12) / 6.25e-15
# the threshold moves the code by one LSB per 1.25 mV about its design value
LSB_PER_VOLT_OF_THRESHOLD = 1 / 1.25e-3
THRESHOLD_DESIGN = 0.075
LSB_PER_KELVIN = 53.76
COLUMNS = ["time", "v(decision)", "v(clock)", "v(level_source)", "v(vcm)"]


def ramp_threshold(table):
    """Input above vcm at the falling clock edge whose decision first trips under a rising ramp."""
    time = table["time"]
    high = table["v(clock)"].max()
    if high <= 0:
        raise waveform.WaveformError("the clock never rises")
    falling = waveform.crossings(time, table["v(clock)"], high / 2, -1)
    rising = waveform.crossings(time, table["v(clock)"], high / 2, +1)
    if len(falling) == 0:
        raise waveform.WaveformError("the clock never falls")
    after_first = rising[rising > falling[0]]
    if len(after_first) == 0:
        raise waveform.WaveformError("no rising clock edge after the first decision")
    settled = after_first[0]
    if waveform.at(time, table["v(decision)"], settled) > high / 2:
        raise waveform.WaveformError("the first decision under the ramp is high: the ramp starts above the threshold")
    rises = waveform.crossings(time, table["v(decision)"], high / 2, +1)
    rises = rises[rises > settled]
    if len(rises) == 0:
        raise waveform.WaveformError("the comparator never trips under the ramp")
    edge = falling[falling < rises[0]][-1]
    following = rising[rising > edge]
    if len(following) == 0 or rises[0] > following[0]:
        raise waveform.WaveformError("the tripping decision came after its sampling edge")
    return waveform.at(time, table["v(level_source)"], edge) - waveform.at(time, table["v(vcm)"], edge)


def offset_kelvin(vos, threshold):
    """Offset of the code in kelvin from the ota's reset level and the comparator threshold, both in volts."""
    lsb = -vos * LSB_PER_VOLT_OF_OFFSET + (threshold - THRESHOLD_DESIGN) * LSB_PER_VOLT_OF_THRESHOLD
    return lsb / LSB_PER_KELVIN


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="offset.dat")
    parser.add_argument("--log", default="run.log", help="the deck's output")
    arguments = parser.parse_args()
    log = os.path.join(waveform.run_folder(), arguments.log)
    if not os.path.exists(log):
        raise waveform.WaveformError(f"{log}: missing")
    with open(log) as handle:
        vos = waveform.printed(handle.read(), "vos_mv") / 1000
    table = waveform.read(os.path.join(waveform.run_folder(), arguments.file), COLUMNS)
    threshold = ramp_threshold(table)
    waveform.emit("threshold_mv", threshold * 1000)
    waveform.emit("offset_k", offset_kelvin(vos, threshold))


if __name__ == "__main__":
    waveform.main_guard(main)
