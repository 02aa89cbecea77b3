import numpy as np
import pytest

from conftest import conversion_record
from sigil_ramp import readout, waveform

PERIOD = 50e-9


def record(codes, overflow_at=(), current=-61e-6, valid_for=None):
    """One start pulse every 300 clocks, valid rising 296 clocks later with the code on the bus."""
    columns = conversion_record(codes, 300, 2, 296, 20, overflow_at=overflow_at, valid_for=valid_for)
    columns["i(vsupply)"] = np.full_like(columns["time"], current)
    return columns


def test_known_calibrated_staircase():
    figures = readout.staircase(readout.codes(record([66, 31, 118, 214, 4, 248])))
    assert figures == {"count_0k": 66, "step_2k": 87, "step_3k5": 183, "code_0k": 4, "code_4k": 248, "clipped": 0}


def test_swapped_conversions_change_sign():
    figures = readout.staircase(readout.codes(record([66, 118, 31, 214, 4, 248])))
    assert figures["step_2k"] == -87


def test_calibration_ending_at_first_decision_is_clipped():
    # the logic counts the tripping clock, so a calibration with no pedestal left reads 1, not 0
    figures = readout.staircase(readout.codes(record([1, 31, 118, 214, 4, 248])))
    assert figures["clipped"] == 1


def test_clamp_at_255_is_clipped():
    figures = readout.staircase(readout.codes(record([66, 31, 118, 214, 4, 255], overflow_at=(5,))))
    assert figures["clipped"] == 1


@pytest.mark.parametrize("ends, overflow_at", [((0, 248), (4,)), ((4, 255), (5,))])
def test_either_clamped_end_is_counted(ends, overflow_at):
    figures = readout.staircase(readout.codes(record([66, 31, 118, 214, *ends], overflow_at=overflow_at)))
    assert figures["clipped"] == 1


def test_both_clamped_ends_are_counted():
    figures = readout.staircase(readout.codes(record([66, 31, 118, 214, 0, 255], overflow_at=(4, 5))))
    assert figures["clipped"] == 2


def test_overflow_without_clamped_code_is_counted():
    figures = readout.staircase(readout.codes(record([66, 31, 118, 214, 4, 248], overflow_at=(5,))))
    assert figures["clipped"] == 1


def test_power_known_answer():
    table = record([66, 31, 118, 214, 4, 248])
    results = readout.codes(table)
    assert readout.power_uw(table, results[0].start, results[-1].end, "i(vsupply)") == pytest.approx(109.8, rel=1e-6)


def test_missing_conversion_fails():
    with pytest.raises(waveform.WaveformError):
        readout.staircase(readout.codes(record([66, 31, 118, 214, 4])))


def test_conversion_without_valid_fails():
    with pytest.raises(waveform.WaveformError):
        readout.codes(record([66, 31, 118, 214, 4, 248], valid_for=5))


def test_record_cut_before_the_last_code_fails():
    table = record([66, 31, 118, 214, 4, 248])
    keep = table["time"] < table["time"][-1] - 30 * PERIOD
    with pytest.raises(waveform.WaveformError):
        readout.codes({name: values[keep] for name, values in table.items()})
