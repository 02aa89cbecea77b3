import numpy as np
import pytest

from conftest import write_raw, write_record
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


def ideal_levels(frequency, junction, sense, ohms, pole_hz=None):
    """Levels per volt at the OTA's source with an OTA of unlimited gain: the junction and the summing
    node follow the source, through one pole if given; the capacitor's voltage while integrating is
    (Cj / C + 1 / (j w R C)) times that level, and Cs / C times it at a decision."""
    level = np.ones_like(frequency, dtype=complex)
    if pole_hz is not None:
        level = 1 / (1 + 1j * frequency / pole_hz)
    window = 1 / (1j * 2 * np.pi * frequency * ohms * noise.CAPACITANCE) if ohms else 0
    integrate_out = level * (1 + junction + window)
    hold_out = level * (1 + sense)
    return {
        "reset": {"sense": level, "sum": level, "out": level, "preamp": -3 * level},
        "integrate": {"sense": level, "sum": level, "out": integrate_out, "preamp": -3 * integrate_out},
        "hold": {"sense": level, "sum": level, "out": hold_out, "preamp": -3 * hold_out},
    }


PAIR_DENSITY = np.sqrt(4 * noise.BOLTZMANN * 300 * 2 / 50e3)


def ideal_front_end(others=0.0):
    """Phases of an ideal front end: the pair's 4kT/R current while integrating, a small OTA."""
    levels = ideal_levels(FREQUENCY, 2.5, 2.0, 25e3)
    flat = np.ones_like(FREQUENCY)
    ota = {"xota": (1e-9 * flat) ** 2, "xbias": (1e-10 * flat) ** 2}
    integrate = {**ota, "rdet": PAIR_DENSITY ** 2 / 2 * flat, "rref": PAIR_DENSITY ** 2 / 2 * flat}
    if others:
        integrate["xintegrator"] = (others * flat) ** 2
    states = {name: noise.Phase(FREQUENCY, levels[name], blocks, flat, name)
              for name, blocks in (("reset", ota), ("integrate", integrate), ("hold", ota))}
    return noise.FrontEnd(states)


@pytest.mark.parametrize("clocks, expected", [(16, 2.17 * np.sqrt(2)), (32, 2.17), (64, 2.17 / np.sqrt(2))])
def test_bolometer_pair_per_mode(clocks, expected):
    # white current: the charge grows as the root of the window and the slope as the window
    terms, _ = ideal_front_end().window(clocks)
    assert terms["bolometer_mk"] == pytest.approx(expected, abs=0.02)
    assert terms["other_window_mk"] == 0.0


def test_other_devices_current_over_the_window():
    # a white current as large as the pair's reads as the pair does
    terms, _ = ideal_front_end(others=PAIR_DENSITY).window(32)
    assert terms["other_window_mk"] == pytest.approx(2.17, abs=0.02)


# an integration window of 32 clocks through 25 kOhm onto 5 pF: T / (R C) = 12.8
WINDOW_GAIN = 32 * noise.CLOCK_SECONDS / (25e3 * noise.CAPACITANCE)


def test_slow_ota_noise_reaches_the_decision_through_the_window():
    # below 100 Hz the three instants see one level v: the junction's charge, Cj (v(T) - v(0)), and the
    # sense load's, Cs (v(td) - v(T)), cancel, and out(td) = v (1 + T / (R C))
    density = np.where(FREQUENCY <= 100, 1e-6, 1e-18)
    held = noise.ota_held(FREQUENCY, {name: density for name in ("reset", "integrate", "hold")},
                          ideal_levels(FREQUENCY, 2.5, 2.0, 25e3), (2.5, 2.0), 32, 65)
    assert held.total == pytest.approx((1 + WINDOW_GAIN) * 1e-6 * np.sqrt(99), rel=0.01)
    # the level left when reset ends is cancelled, not lost: alone it reads Cj / C v
    assert held.reset_level == pytest.approx(2.5 * 1e-6 * np.sqrt(99), rel=0.01)


def test_ota_noise_without_its_reset_phase_fails():
    levels = ideal_levels(FREQUENCY, 2.5, 2.0, 25e3)
    levels.pop("reset")
    density = {name: np.full_like(FREQUENCY, 1e-8) for name in ("reset", "integrate", "hold")}
    with pytest.raises(noise.waveform.WaveformError, match="no reset phase"):
        noise.ota_held(FREQUENCY, density, levels, (2.5, 2.0), 32, 65)


def test_fast_ota_noise_adds_at_three_instants():
    # levels through a 1 MHz pole forget each other within 1.6 us, and with no bolometer current the
    # parts are Cj / C v(0) in reset, (Cj - Cs) / C v(T) at the end of integration and (1 + Cs / C) v(td)
    pole = 1e6
    band = pole * (np.arctan(FREQUENCY[-1] / pole) - np.arctan(FREQUENCY[0] / pole))
    sigma = 1e-8 * np.sqrt(band)
    held = noise.ota_held(FREQUENCY, {name: np.full_like(FREQUENCY, 1e-8) for name in ("reset", "integrate", "hold")},
                          ideal_levels(FREQUENCY, 2.5, 2.0, None, pole), (2.5, 2.0), 32, 65)
    assert held.reset_level == pytest.approx(2.5 * sigma, rel=0.01)
    assert held.integration == pytest.approx(0.5 * sigma, rel=0.01)
    assert held.decision == pytest.approx(3.0 * sigma, rel=0.01)
    assert held.total == pytest.approx(np.sqrt(2.5 ** 2 + 0.5 ** 2 + 3.0 ** 2) * sigma, rel=0.01)


def test_capacitance_ratios_known_answer():
    levels = ideal_levels(FREQUENCY, 2.46, 2.02, 25e3)
    junction, sense = noise.capacitance_ratios(FREQUENCY, levels["integrate"], levels["hold"])
    assert junction == pytest.approx(2.46, rel=1e-6)
    assert sense == pytest.approx(2.02, rel=1e-6)


def test_sense_load_above_the_junction_fails():
    levels = ideal_levels(FREQUENCY, 2.0, 2.5, 25e3)
    with pytest.raises(noise.waveform.WaveformError, match="sense load"):
        noise.capacitance_ratios(FREQUENCY, levels["integrate"], levels["hold"])


def test_sweep_without_the_reference_frequency_fails():
    frequency = np.logspace(4, 9, 101)
    levels = ideal_levels(frequency, 2.46, 2.02, 25e3)
    with pytest.raises(noise.waveform.WaveformError, match="does not hold"):
        noise.capacitance_ratios(frequency, levels["integrate"], levels["hold"])


def transfer_record(path, drop=None):
    levels = ideal_levels(FREQUENCY, 2.46, 2.02, 25e3)["hold"]
    columns = {"frequency": FREQUENCY}
    for level in noise.LEVELS:
        columns[f"{level}_re"] = levels[level].real
        columns[f"{level}_im"] = levels[level].imag
    columns.pop(drop, None)
    return write_record(path, columns)


def test_transfer_record_read_back(tmp_path):
    frequency, levels = noise.transfers(transfer_record(tmp_path / "t.dat"))
    assert levels["out"] == pytest.approx(np.full_like(FREQUENCY, 3.02), rel=1e-9)


def test_transfer_record_without_a_level_fails(tmp_path):
    with pytest.raises(noise.waveform.WaveformError, match="preamp_im"):
        noise.transfers(transfer_record(tmp_path / "t.dat", drop="preamp_im"))


def device_record(path, drop=(), gain=1.0):
    """Every device's noise at an output as ngspice keeps it: a device's total and its generators."""
    flat = np.ones_like(FREQUENCY)
    devices = {
        "onoise.m.xota.x1.msky130_fd_pr__nfet_01v8": (3e-9, {".id": 2.4e-9, ".1overf": 1.8e-9}),
        "onoise.m.xbias.x0.msky130_fd_pr__pfet_01v8_lvt": (4e-9, {".id": 4e-9}),
        "onoise_r.xcomparator.xthreshold.rbody": (12e-9, {"_thermal": 12e-9, "_1overf": 0.0}),
        "onoise_rdet": (5e-9, {"_thermal": 5e-9}),
    }
    columns = {"frequency": FREQUENCY}
    total = 0.0
    for name, (value, parts) in devices.items():
        columns[name] = value * flat
        total += value ** 2
        for suffix, part in parts.items():
            columns[name + suffix] = part * flat
    columns["onoise_spectrum"] = np.sqrt(total) * flat
    columns["inoise_spectrum"] = np.sqrt(total) / gain * flat
    for name in drop:
        columns.pop(name)
    return write_raw(path, columns)


def test_device_noise_summed_by_block(tmp_path):
    frequency, blocks, gain = noise.device_blocks(device_record(tmp_path / "d.raw", gain=4.0))
    assert sorted(blocks) == ["rdet", "xbias", "xcomparator", "xota"]
    assert np.sqrt(blocks["xota"]) == pytest.approx(3e-9 * np.ones_like(FREQUENCY), rel=1e-12)
    assert np.sqrt(blocks["xcomparator"]) == pytest.approx(12e-9 * np.ones_like(FREQUENCY), rel=1e-12)
    assert gain == pytest.approx(4.0 * np.ones_like(FREQUENCY), rel=1e-12)
    assert noise.block_density(blocks, noise.OTA_BLOCKS, "d.raw") == pytest.approx(
        5e-9 * np.ones_like(FREQUENCY), rel=1e-12)


def test_device_missing_from_the_record_fails(tmp_path):
    bias = "onoise.m.xbias.x0.msky130_fd_pr__pfet_01v8_lvt"
    with pytest.raises(noise.waveform.WaveformError, match="add up"):
        noise.device_blocks(device_record(tmp_path / "d.raw", drop=(bias, bias + ".id")))


def test_record_without_the_ota_fails(tmp_path):
    path = device_record(tmp_path / "d.raw")
    columns = noise.waveform.read_raw(path)
    for name in [name for name in columns if "xota" in name]:
        columns.pop(name)
    columns["onoise_spectrum"] = np.sqrt(4e-9 ** 2 + 12e-9 ** 2 + 5e-9 ** 2) * np.ones_like(FREQUENCY)
    _, blocks, _ = noise.device_blocks(write_raw(tmp_path / "e.raw", columns))
    with pytest.raises(noise.waveform.WaveformError, match="no noise from xota"):
        noise.block_density(blocks, noise.OTA_BLOCKS, "e.raw")


def test_missing_device_record_fails(tmp_path):
    with pytest.raises(noise.waveform.WaveformError, match="missing"):
        noise.device_blocks(str(tmp_path / "none.raw"))


def test_truncated_device_record_fails(tmp_path):
    path = device_record(tmp_path / "d.raw")
    with open(path, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data[:-8])
    with pytest.raises(noise.waveform.WaveformError, match="bytes"):
        noise.device_blocks(path)


@pytest.mark.parametrize("clocks, lsb_mk", [(16, 37.2), (32, 18.6), (64, 9.30)])
def test_one_lsb_per_mode(clocks, lsb_mk):
    assert noise.volts_to_mk(1.25e-3, clocks) == pytest.approx(lsb_mk, rel=2e-3)
    assert noise.coulombs_to_mk(noise.LSB_COULOMB, clocks) == pytest.approx(lsb_mk, rel=2e-3)


def test_mode_noise_known_answer():
    # window terms 3 and 4 mK, a fixed term of 12 mK at 32 clocks: 6 mK at 64 clocks, 24 mK at 16
    window = {"bolometer_mk": 3.0, "ota_mk": 4.0}
    fixed = {"comparator_mk": 12.0}
    assert noise.mode_noise(window, fixed, 32) == pytest.approx(13.0)
    assert noise.mode_noise(window, fixed, 64) == pytest.approx(np.sqrt(61.0))
    assert noise.mode_noise(window, fixed, 16) == pytest.approx(np.sqrt(601.0))
