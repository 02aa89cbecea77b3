import numpy as np
import pytest

from sigil_ramp import noise

# a .noise sweep from 1 Hz with 20 points a decade
FREQUENCY = np.logspace(0, 9, 181)


def test_bolometer_pair_reads_2p17_mk():
    # 4kT/R of two 50 kOhm bolometers at 300 K gives 0.455 nA rms over 1.6 us
    density = np.full_like(FREQUENCY, np.sqrt(4 * noise.BOLTZMANN * 300 * 2 / 50e3))
    coulombs = noise.charge_rms(FREQUENCY, density, noise.INTEGRATION_SECONDS)
    assert coulombs / noise.INTEGRATION_SECONDS == pytest.approx(0.455e-9, rel=0.01)
    assert noise.coulombs_to_mk(coulombs) == pytest.approx(2.17, abs=0.02)


def test_longer_window_collects_more():
    density = np.full_like(FREQUENCY, 1e-12)
    short = noise.charge_rms(FREQUENCY, density, 5 * noise.CLOCK_SECONDS)
    long = noise.charge_rms(FREQUENCY, density, 249 * noise.CLOCK_SECONDS)
    assert long / short == pytest.approx(np.sqrt(249 / 5), rel=0.02)


def test_flicker_current_grows_with_window():
    # 1/f current: the charge grows faster than the square root of T
    density = 1e-12 / np.sqrt(FREQUENCY)
    short = noise.charge_rms(FREQUENCY, density, 1e-6)
    long = noise.charge_rms(FREQUENCY, density, 4e-6)
    assert long / short > 2.05


def test_white_voltage_sample():
    density = np.full_like(FREQUENCY, 1e-6 / np.sqrt(FREQUENCY[-1] - FREQUENCY[0]))
    assert noise.rms(FREQUENCY, density) == pytest.approx(1e-6, rel=1e-6)


def test_one_lsb_reads_18p6_mk():
    assert noise.volts_to_mk(1.25e-3) == pytest.approx(1000 / 53.76, rel=1e-3)


def test_quadrature_sum():
    assert noise.quadrature({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)


def test_spectrum_not_from_1hz_fails(tmp_path):
    from conftest import write_record
    frequency = np.logspace(1, 9, 50)
    path = write_record(tmp_path / "n.dat", {"frequency": frequency, "capacitor": np.ones_like(frequency)})
    with pytest.raises(noise.waveform.WaveformError):
        noise.spectrum(path, ["capacitor"])
