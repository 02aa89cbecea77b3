import numpy as np
import pytest

from conftest import conversion_record
from sigil_ramp import readout, waveform

PERIOD = 50e-9


def record(codes, overflow_at=(1,), current=-61e-6, valid_for=None):
    """One start pulse every 300 clocks, valid rising 296 clocks later with the code on the bus."""
    columns = conversion_record(codes, 300, 2, 296, 20, overflow_at=overflow_at, valid_for=valid_for)
    columns["i(vsupply)"] = np.full_like(columns["time"], current)
    return columns


def test_known_calibrated_staircase():
    figures = readout.staircase(readout.codes(record([66, 0, 31, 118, 214, 4, 248])))
    assert figures == {"count_0k": 66, "step_2k": 87, "step_3k5": 183, "code_0k": 4, "code_4k": 248, "clipped": 0}


def test_swapped_conversions_change_sign():
    figures = readout.staircase(readout.codes(record([66, 0, 118, 31, 214, 4, 248])))
    assert figures["step_2k"] == -87


def test_calibration_ending_at_first_decision_is_clipped():
    # the logic counts the tripping clock, so a calibration with no pedestal left reads 1, not 0
    figures = readout.staircase(readout.codes(record([1, 0, 31, 118, 214, 4, 248])))
    assert figures["clipped"] == 1


def test_clamp_at_255_is_clipped():
    figures = readout.staircase(readout.codes(record([66, 0, 31, 118, 214, 4, 255], overflow_at=(1, 6))))
    assert figures["clipped"] == 1


@pytest.mark.parametrize("ends, overflow_at", [((0, 248), (1, 5)), ((4, 255), (1, 6))])
def test_either_clamped_end_is_counted(ends, overflow_at):
    figures = readout.staircase(readout.codes(record([66, 0, 31, 118, 214, *ends], overflow_at=overflow_at)))
    assert figures["clipped"] == 1


def test_both_clamped_ends_are_counted():
    figures = readout.staircase(readout.codes(record([66, 0, 31, 118, 214, 0, 255], overflow_at=(1, 5, 6))))
    assert figures["clipped"] == 2


def test_overflow_without_clamped_code_is_counted():
    figures = readout.staircase(readout.codes(record([66, 0, 31, 118, 214, 4, 248], overflow_at=(1, 6))))
    assert figures["clipped"] == 1


def test_power_known_answer():
    table = record([66, 0, 31, 118, 214, 4, 248])
    results = readout.codes(table)
    assert readout.power_uw(table, results[0].start, results[-1].end, "i(vsupply)") == pytest.approx(109.8, rel=1e-6)


def test_missing_conversion_fails():
    with pytest.raises(waveform.WaveformError):
        readout.staircase(readout.codes(record([66, 0, 31, 118, 214, 4])))


def test_conversion_without_valid_fails():
    with pytest.raises(waveform.WaveformError):
        readout.codes(record([66, 0, 31, 118, 214, 4, 248], valid_for=6))


def test_record_cut_before_the_last_code_fails():
    table = record([66, 0, 31, 118, 214, 4, 248])
    keep = table["time"] < table["time"][-1] - 30 * PERIOD
    with pytest.raises(waveform.WaveformError):
        readout.codes({name: values[keep] for name, values in table.items()})


def phases(table, counts, kickback=()):
    """Integrate for 32 clocks from 10 clocks after each start, then de-integrate for the given count.

    The integrator output ramps down while integrating, with a ripple at the clock of the given amplitude in
    volts for each conversion.
    """
    time = table["time"]
    starts = waveform.crossings(time, table["v(start)"], 0.9, +1)
    integrate = np.zeros_like(time)
    deintegrate = np.zeros_like(time)
    out = np.full_like(time, 0.9)
    for index, (start, count) in enumerate(zip(starts, counts)):
        begin = start + 10 * PERIOD
        middle = begin + 32 * PERIOD
        window = (time >= begin) & (time < middle)
        integrate[window] = 1.8
        deintegrate[(time >= middle) & (time < middle + count * PERIOD)] = 1.8
        ripple = kickback[index] if index < len(kickback) else 0.0
        out[window] = 0.9 - 2e5 * (time[window] - begin) + ripple * np.sin(2 * np.pi * time[window] / PERIOD)
    return {**table, "v(integrate)": integrate, "v(deintegrate)": deintegrate, "v(xcolumn.out)": out}


def test_deintegration_counts_known_answer():
    table = phases(record([66, 0, 31, 118, 214, 4, 248]), [66, 2, 97, 184, 240, 70, 250])
    assert readout.deintegration_counts(table, readout.codes(table)) == [66, 2, 97, 184, 240, 70, 250]


def test_deintegration_count_of_one():
    table = phases(record([66, 0, 31, 118, 214, 4, 248]), [66, 1, 97, 184, 240, 70, 250])
    assert readout.deintegration_counts(table, readout.codes(table))[1] == 1


def test_conversion_without_deintegration_fails():
    table = phases(record([66, 0, 31, 118, 214, 4, 248]), [66, 0, 97, 184, 240, 70, 250])
    with pytest.raises(waveform.WaveformError):
        readout.deintegration_counts(table, readout.codes(table))


def test_kickback_known_answer():
    table = phases(record([66, 0, 31, 118, 214, 4, 248]), [66, 2, 97, 184, 240, 70, 250], [2e-3] * 7)
    assert readout.kickback_uv(table, readout.codes(table)) == pytest.approx(2000, rel=0.05)


def test_smooth_ramp_has_no_kickback():
    table = phases(record([66, 0, 31, 118, 214, 4, 248]), [66, 2, 97, 184, 240, 70, 250])
    assert readout.kickback_uv(table, readout.codes(table)) < 1


@pytest.mark.parametrize("kickback", [[1e-5, 0, 0, 0, 0, 0, 3e-4], [3e-4, 0, 0, 0, 0, 0, 1e-5]])
def test_kickback_is_the_worst_conversion_in_either_order(kickback):
    table = phases(record([66, 0, 31, 118, 214, 4, 248]), [66, 2, 97, 184, 240, 70, 250], kickback)
    assert readout.kickback_uv(table, readout.codes(table)) == pytest.approx(300, rel=0.05)


def test_kickback_without_integration_fails():
    table = phases(record([66, 0, 31, 118, 214, 4, 248]), [66, 2, 97, 184, 240, 70, 250])
    table["v(integrate)"] = np.zeros_like(table["time"])
    with pytest.raises(waveform.WaveformError):
        readout.kickback_uv(table, readout.codes(table))
