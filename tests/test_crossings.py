import pytest

from sigil_ramp import crossings, waveform


def test_drift_known_slope():
    assert crossings.drift({-40.0: 60.0, 27.0: 63.35, 125.0: 68.25}) == pytest.approx(0.05)


@pytest.mark.parametrize("pedestal", [{-40.0: 60.0, 27.0: 70.0, 125.0: 71.0}, {125.0: 71.0, 27.0: 70.0, -40.0: 60.0}])
def test_drift_takes_the_steeper_side_in_either_order(pedestal):
    assert crossings.drift(pedestal) == pytest.approx(10 / 67)


def test_falling_pedestal_reads_positive():
    assert crossings.drift({-40.0: 70.0, 125.0: 53.5}) == pytest.approx(0.1)


def test_one_temperature_fails():
    with pytest.raises(waveform.WaveformError):
        crossings.drift({27.0: 64.0})


def test_temperature_read_from_place():
    assert crossings.temperature_of("tt temp=-40.0") == -40.0
    with pytest.raises(waveform.WaveformError):
        crossings.temperature_of("tt")
