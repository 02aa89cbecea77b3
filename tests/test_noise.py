import numpy as np
import pytest

from sigil_ramp import noise

FREQUENCY = np.logspace(0, 10, 20001)


def capacitor_density(current_density):
    """Voltage density on the integration capacitor from a white current density into it."""
    return current_density / (2 * np.pi * FREQUENCY * noise.CAPACITANCE)


def test_bolometer_pair_reads_2p17_mk():
    # 4kT/R of two 50 kOhm bolometers at 300 K gives 0.455 nA rms over 1.6 us
    current_density = np.sqrt(4 * noise.BOLTZMANN * 300 * 2 / 50e3)
    mean_current = current_density / np.sqrt(2 * noise.INTEGRATION_SECONDS)
    assert mean_current == pytest.approx(0.455e-9, rel=0.01)
    volts = noise.rms(FREQUENCY, capacitor_density(current_density), noise.window(FREQUENCY, noise.INTEGRATION_SECONDS))
    assert noise.volts_to_mk(volts) == pytest.approx(2.17, abs=0.02)
    assert noise.amps_to_mk(mean_current) == pytest.approx(2.17, abs=0.02)


def test_longer_window_collects_more():
    density = capacitor_density(1e-12)
    short = noise.rms(FREQUENCY, density, noise.window(FREQUENCY, 5 * noise.CLOCK_SECONDS))
    long = noise.rms(FREQUENCY, density, noise.window(FREQUENCY, 249 * noise.CLOCK_SECONDS))
    assert long / short == pytest.approx(np.sqrt(249 / 5), rel=0.02)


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


def test_printed_value_must_appear_once():
    assert noise.printed("a = 1\nlatch_noise_uv = 12.5\n", "latch_noise_uv") == 12.5
    with pytest.raises(noise.waveform.WaveformError):
        noise.printed("latch_noise_uv = 1\nlatch_noise_uv = 2\n", "latch_noise_uv")
    with pytest.raises(noise.waveform.WaveformError):
        noise.printed("nothing here\n", "latch_noise_uv")
