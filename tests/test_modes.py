import numpy as np
import pytest

from conftest import conversion_record
from sigil_ramp import modes, readout, waveform

FINE = modes.MODES["fine"]
WIDE = modes.MODES["wide"]


def conversions(codes, overflow_at=()):
    return [readout.Conversion(code, index in overflow_at, index, index + 0.5) for index, code in enumerate(codes)]


def test_fine_known_staircase():
    figures = modes.figures(FINE, conversions([69, 4, 59, 115, 233, 246]), [64] * 6, [0] * 6)
    assert figures == {"count_0k": 69, "step_1k": 56, "step_2k": 174, "code_0k": 4, "code_top": 246,
                       "clipped": 0, "stale": 0}


def test_wide_known_staircase():
    figures = modes.figures(WIDE, conversions([69, 4, 18, 110, 242, 247]), [16] * 6, [0] * 6)
    assert figures["step_3k5"] == 92
    assert figures["step_7k"] == 224


def test_swapped_conversions_change_sign():
    figures = modes.figures(FINE, conversions([69, 4, 115, 59, 233, 246]), [64] * 6, [0] * 6)
    assert figures["step_1k"] == -56


@pytest.mark.parametrize("codes, overflow_at, clipped", [
    ([1, 4, 59, 115, 233, 246], (), 1),
    ([69, 4, 59, 115, 233, 246], (0,), 1),
    ([69, 0, 59, 115, 233, 246], (1,), 1),
    ([69, 4, 59, 115, 233, 255], (), 1),
    ([69, 4, 59, 115, 233, 250], (5,), 1),
    ([69, 0, 59, 115, 233, 255], (), 2),
    ([69, 4, 59, 115, 255, 246], (4,), 0),
])
def test_clamps_at_either_end(codes, overflow_at, clipped):
    assert modes.figures(FINE, conversions(codes, overflow_at), [64] * 6, [0] * 6)["clipped"] == clipped


def test_stale_flags_are_counted():
    assert modes.figures(FINE, conversions([69, 4, 59, 115, 233, 246]), [64] * 6, [0, 1, 0, 0, 1, 0])["stale"] == 2


def test_missing_conversion_fails():
    with pytest.raises(waveform.WaveformError, match="5 conversions, expected 6"):
        modes.figures(FINE, conversions([69, 4, 59, 115, 233]), [64] * 5, [0] * 5)


def test_wrong_integration_fails():
    with pytest.raises(waveform.WaveformError, match="other than 64 clocks"):
        modes.figures(FINE, conversions([69, 4, 59, 115, 233, 246]), [64, 64, 32, 64, 64, 64], [0] * 6)


def record(integrate_clocks):
    """Conversions every 300 clocks, integrating from clock 10 of each for the given clocks."""
    columns = conversion_record([69, 4], 300, 2, 296, 20)
    time = columns["time"]
    integrate = np.zeros_like(time)
    stale = np.zeros_like(time)
    for index, clocks in enumerate(integrate_clocks):
        begin = (2 + 300 * index + 10) * modes.model.CLOCK_SECONDS
        integrate[(time >= begin) & (time < begin + clocks * modes.model.CLOCK_SECONDS)] = 1.8
    stale[time > (2 + 300 + 296) * modes.model.CLOCK_SECONDS] = 1.8
    columns.update({"v(integrate)": integrate, "v(mode_stale)": stale})
    return columns


def test_integration_clocks_from_record():
    table = record([64, 16])
    results = readout.codes(table)
    assert modes.integration_clocks(table, results) == [64, 16]
    assert modes.stale_flags(table, results) == [0, 1]


def test_missing_integration_pulse_fails():
    table = record([64, 0])
    with pytest.raises(waveform.WaveformError, match="conversion 2 has no single integration pulse"):
        modes.integration_clocks(table, readout.codes(table))


def test_top_known_codes():
    figures = modes.top_figures(conversions([69, 244, 68, 246]), [64, 64, 16, 16], [0] * 4)
    assert figures == {"fine_count_0k": 69, "fine_top": 244, "wide_count_0k": 68, "wide_top": 246,
                       "clipped": 0, "stale": 0}


def test_top_swapped_modes_fail():
    with pytest.raises(waveform.WaveformError, match="other than their mode's clocks"):
        modes.top_figures(conversions([68, 246, 69, 244]), [16, 16, 64, 64], [0] * 4)


@pytest.mark.parametrize("codes, overflow_at, clipped", [
    ([1, 244, 68, 246], (), 1),
    ([69, 255, 68, 246], (), 1),
    ([69, 244, 68, 240], (3,), 1),
    ([69, 244, 68, 0], (), 1),
    ([69, 255, 1, 246], (), 2),
])
def test_top_clamps(codes, overflow_at, clipped):
    assert modes.top_figures(conversions(codes, overflow_at), [64, 64, 16, 16], [0] * 4)["clipped"] == clipped


def test_top_stale_counted_and_missing_conversion_fails():
    assert modes.top_figures(conversions([69, 244, 68, 246]), [64, 64, 16, 16], [0, 1, 0, 1])["stale"] == 2
    with pytest.raises(waveform.WaveformError, match="3 conversions, expected 4"):
        modes.top_figures(conversions([69, 244, 68]), [64, 64, 16], [0] * 3)
