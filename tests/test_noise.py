import numpy as np
import pytest

from conftest import write_record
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
    frequency = np.logspace(1, 9, 50)
    path = write_record(tmp_path / "n.dat", {"frequency": frequency, "capacitor": np.ones_like(frequency)})
    with pytest.raises(noise.waveform.WaveformError):
        noise.spectrum(path, ["capacitor"])


def bolometer_record(path, stop_hz):
    frequency = np.logspace(0, np.log10(stop_hz), 20 * int(round(np.log10(stop_hz))) + 1)
    density = np.full_like(frequency, np.sqrt(4 * noise.BOLTZMANN * 300 * 2 / 50e3))
    return write_record(path, {"frequency": frequency, "bolometers": density})


def test_full_spectrum_reads_2p17_mk(tmp_path):
    frequency, table = noise.spectrum(bolometer_record(tmp_path / "n.dat", 1e9), ["bolometers"])
    coulombs = noise.charge_rms(frequency, table["bolometers"], noise.INTEGRATION_SECONDS)
    assert noise.coulombs_to_mk(coulombs) == pytest.approx(2.17, abs=0.02)


def test_spectrum_cut_short_fails(tmp_path):
    # cut at 100 kHz this record would read 1.21 mK
    with pytest.raises(noise.waveform.WaveformError, match="stops"):
        noise.spectrum(bolometer_record(tmp_path / "n.dat", 1e5), ["bolometers"])


def test_reset_ktc_at_300_k():
    # sqrt(kT/C) on 5 pF is 28.8 uV, 0.0230 LSB at 53.76 LSB/K
    assert noise.ktc_mk(300.0) == pytest.approx(0.428, abs=0.002)
    assert noise.ktc_mk(400.0) / noise.ktc_mk(100.0) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("order", [("0k", "4k"), ("4k", "0k")])
def test_worst_mirror_term_either_order(order):
    values = {"0k": 0.61, "4k": 1.24}
    assert noise.worst_term({corner: values[corner] for corner in order}) == 1.24


def test_part_taken_out_of_its_total():
    assert noise.without(5.0, 3.0) == pytest.approx(4.0)
    assert noise.without(2.0, 2.0) == 0.0


def test_part_larger_than_its_total_fails():
    with pytest.raises(noise.waveform.WaveformError):
        noise.without(2.0, 2.1)


def test_die_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert noise.die_kelvin() == pytest.approx(233.15)


@pytest.mark.parametrize("value", [None, "", "hot", "nan"])
def test_unset_or_unparsed_temperature_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", value)
    with pytest.raises(noise.waveform.WaveformError, match="SIGNOFF_TEMP"):
        noise.die_kelvin()


@pytest.mark.parametrize("clocks, expected", [(16, 2.17 * np.sqrt(2)), (32, 2.17), (64, 2.17 / np.sqrt(2))])
def test_bolometer_pair_per_mode(clocks, expected):
    # white current: the charge grows as the root of the window and the slope as the window
    density = np.full_like(FREQUENCY, np.sqrt(4 * noise.BOLTZMANN * 300 * 2 / 50e3))
    terms = noise.window_terms(FREQUENCY, {"input": density, "bolometers": density}, clocks)
    assert terms["bolometer_mk"] == pytest.approx(expected, abs=0.02)
    assert terms["ota_and_switches_mk"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("clocks, lsb_mk", [(16, 37.2), (32, 18.6), (64, 9.30)])
def test_one_lsb_per_mode(clocks, lsb_mk):
    assert noise.volts_to_mk(1.25e-3, clocks) == pytest.approx(lsb_mk, rel=2e-3)
    assert noise.coulombs_to_mk(noise.LSB_COULOMB, clocks) == pytest.approx(lsb_mk, rel=2e-3)


def test_mode_noise_known_answer():
    # window terms 3 and 4 mK, a fixed term of 12 mK at 32 clocks: 6 mK at 64 clocks, 24 mK at 16
    window = {"bolometer_mk": 3.0, "ota_and_switches_mk": 4.0}
    fixed = {"comparator_mk": 12.0}
    assert noise.mode_noise(window, fixed, 32) == pytest.approx(13.0)
    assert noise.mode_noise(window, fixed, 64) == pytest.approx(np.sqrt(61.0))
    assert noise.mode_noise(window, fixed, 16) == pytest.approx(np.sqrt(601.0))
