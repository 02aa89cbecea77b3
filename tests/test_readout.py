import numpy as np
import pytest

from sigil_ramp import readout, waveform

PERIOD = 50e-9


def record(codes, overflow_at=(), current=-61e-6, valid_for=None):
    """One start pulse every 300 clocks, valid rising 296 clocks later with the code on the bus."""
    length = 300 * len(codes) + 20
    time = np.arange(length * 10) * PERIOD / 10
    columns = {"time": time, "v(vdd)": np.full_like(time, 1.8), "i(vsupply)": np.full_like(time, current)}
    start = np.zeros_like(time)
    valid = np.zeros_like(time)
    overflow = np.zeros_like(time)
    bus = np.zeros((8, len(time)))
    for index, code in enumerate(codes):
        begin = (300 * index + 2) * PERIOD
        end = begin + 296 * PERIOD
        start[(time >= begin) & (time < begin + PERIOD)] = 1.8
        valid[(time >= begin + PERIOD) & (time < end)] = 0.0
        if valid_for is None or index < valid_for:
            valid[(time >= end) & (time < end + 3 * PERIOD)] = 1.8
        later = time >= end
        for bit in range(8):
            bus[bit][later] = 1.8 * ((code >> bit) & 1)
        overflow[later] = 1.8 if index in overflow_at else 0.0
    columns.update({"v(start)": start, "v(valid)": valid, "v(overflow)": overflow})
    for bit in range(8):
        columns[f"v(code{bit})"] = bus[bit]
    return columns


def test_known_staircase():
    figures = readout.staircase(readout.codes(record([10, 97, 193, 5, 249])))
    assert figures == {"step_2k": 87, "step_3k5": 183, "code_0k": 5, "code_4k": 249, "clipped": 0}


def test_swapped_conversions_change_sign():
    figures = readout.staircase(readout.codes(record([97, 10, 193, 5, 249])))
    assert figures["step_2k"] == -87


def test_clipped_ends_are_counted():
    figures = readout.staircase(readout.codes(record([10, 97, 193, 0, 255], overflow_at=(4,))))
    assert figures["clipped"] == 2


def test_power_known_answer():
    table = record([10, 97, 193, 5, 249])
    results = readout.codes(table)
    assert readout.power_uw(table, results[0].start, results[-1].end, "i(vsupply)") == pytest.approx(109.8, rel=1e-6)


def test_missing_conversion_fails():
    with pytest.raises(waveform.WaveformError):
        readout.staircase(readout.codes(record([10, 97, 193, 5])))


def test_conversion_without_valid_fails():
    with pytest.raises(waveform.WaveformError):
        readout.codes(record([10, 97, 193, 5, 249], valid_for=4))
