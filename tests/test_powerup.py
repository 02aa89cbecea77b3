import numpy as np
import pytest

from conftest import conversion_record, write_record
from sigil_ramp import powerup, readout, waveform

PERIOD = 50e-9
VALID = 1e-6


def record(counts, threshold_step=None, settling=1e-6, overflow_at=()):
    """A calibration every 400 clocks from 10 us, valid rising 150 clocks after its start with the count on
    the bus; the threshold sits 75 mV above vcm, after a step at the supply valid that decays exponentially."""
    columns = conversion_record(counts, 400, 200, 150, 400, overflow_at=overflow_at)
    time = columns["time"]
    threshold = np.full_like(time, 0.075)
    if threshold_step is not None:
        threshold += threshold_step * np.exp(-np.maximum(time - VALID, 0) / settling)
    columns["threshold"] = threshold
    return columns


def test_known_calibration_error():
    results = readout.codes(record([72, 69]))
    assert powerup.calibration_error(results) == 3


def test_calibration_error_sign():
    results = readout.codes(record([69, 72]))
    assert powerup.calibration_error(results) == -3


def test_equal_calibrations_read_zero():
    results = readout.codes(record([70, 70]))
    assert powerup.calibration_error(results) == 0


def test_one_count_apart():
    results = readout.codes(record([70, 71]))
    assert powerup.calibration_error(results) == -1


def test_third_conversion_fails():
    with pytest.raises(waveform.WaveformError):
        powerup.calibration_error(readout.codes(record([70, 70, 70])))


def test_missing_late_calibration_fails():
    with pytest.raises(waveform.WaveformError):
        powerup.calibration_error(readout.codes(record([70])))


def test_overflowed_calibration_fails():
    with pytest.raises(waveform.WaveformError):
        powerup.calibration_error(readout.codes(record([255, 70], overflow_at=(0,))))


@pytest.mark.parametrize("values", [(-2, 1), (1, -2)])
def test_worst_negative_in_both_orders(values):
    assert powerup.worst(list(values)) == -2


@pytest.mark.parametrize("values", [(3, -1), (-1, 3)])
def test_worst_positive_in_both_orders(values):
    assert powerup.worst(list(values)) == 3


def test_worst_of_nothing_fails():
    with pytest.raises(waveform.WaveformError):
        powerup.worst([])


def test_threshold_settling_known_answer():
    # a 10 mV step decaying with 1 us is within 0.625 mV after ln(16) us
    table = record([70, 70], threshold_step=10e-3)
    results = readout.codes(table)
    settling = powerup.threshold_settling(table, VALID, results)
    assert settling == pytest.approx(np.log(16) * 1e-6, abs=PERIOD / 10)


def test_settled_threshold_reads_zero():
    table = record([70, 70])
    assert powerup.threshold_settling(table, VALID, readout.codes(table)) == 0.0


def test_case_figures_from_file(tmp_path):
    path = write_record(tmp_path / "powerup.dat", record([71, 69], threshold_step=-20e-3))
    figures = powerup.case_figures(path, VALID)
    assert figures["calibration_error_lsb"] == 2
    assert figures["count_first"] == 71
    assert figures["threshold_settle_us"] == pytest.approx(np.log(32), abs=0.01)


def test_missing_record_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        powerup.case_figures(str(tmp_path / "powerup.dat"), VALID)


def test_garbled_record_fails(tmp_path):
    path = write_record(tmp_path / "powerup.dat", record([71, 69]))
    with open(path) as handle:
        lines = handle.readlines()
    lines[500] = lines[500].replace("e", "x", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(waveform.WaveformError):
        powerup.case_figures(path, VALID)


def test_truncated_record_fails(tmp_path):
    path = write_record(tmp_path / "powerup.dat", record([71, 69]))
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text[: len(text) // 2])
    with pytest.raises(waveform.WaveformError):
        powerup.case_figures(path, VALID)


def test_record_without_threshold_fails(tmp_path):
    columns = record([71, 69])
    del columns["threshold"]
    path = write_record(tmp_path / "powerup.dat", columns)
    with pytest.raises(waveform.WaveformError):
        powerup.case_figures(path, VALID)


def test_case_deck_sets_ramp():
    text = "title\n.param ramp=1u\n.param tclk=50n\n"
    assert ".param ramp=100u\n" in powerup.case_deck(text, "100u")


def test_case_deck_without_ramp_fails():
    with pytest.raises(waveform.WaveformError):
        powerup.case_deck("title\n.param tclk=50n\n", "100u")


def test_ramp_seconds():
    assert powerup.seconds("100u") == pytest.approx(100e-6)
    with pytest.raises(waveform.WaveformError):
        powerup.seconds("100n")


def test_unsettled_threshold_reads_the_whole_wait():
    # 100 mV decaying with 5 us is still 17 mV off at the first calibration, 9 us after the supply valid
    table = record([70, 70], threshold_step=100e-3, settling=5e-6)
    results = readout.codes(table)
    end = results[0].start - powerup.QUIET_SECONDS
    assert powerup.threshold_settling(table, VALID, results) == pytest.approx(end - VALID)


def test_disturbance_during_a_conversion_is_not_settling():
    table = record([70, 70])
    results = readout.codes(table)
    during = (table["time"] > results[0].start + 1e-6) & (table["time"] < results[0].end)
    table["threshold"][during] += 1e-3
    assert powerup.threshold_settling(table, VALID, results) == 0.0


def test_clock_lead_in_is_not_settling():
    table = record([70, 70])
    results = readout.codes(table)
    for conversion in results:
        lead_in = (table["time"] > conversion.start - 0.5e-6) & (table["time"] < conversion.start)
        table["threshold"][lead_in] += 1e-3
    assert powerup.threshold_settling(table, VALID, results) == 0.0
