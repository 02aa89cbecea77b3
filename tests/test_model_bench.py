import math
import os

import numpy as np
import pytest

from conftest import write_record
from sigil_ramp import headroom, model, model_bench, waveform
from test_headroom import gain_output, record as headroom_record


def test_front_end_reads_offset_loss_and_gain():
    # the bench's pair at 4.88 K with the junction 2 mV above vcm, 0.3 % short of its charge
    table = headroom_record(-0.003, 2e-3, -1)
    gains = {level: 110.0 + level / 1000 for level in headroom.GAIN_LEVELS_MV}
    figures = model_bench.front_end(gain_output(gains), table)
    assert figures["ota_offset"] == pytest.approx(2e-3, abs=1e-6)
    assert figures["measured_loss"] == pytest.approx(0.003, abs=1e-5)
    assert figures["capacitance"] == pytest.approx(5e-12)
    assert figures["ota_levels"][0] == pytest.approx(0.4)
    assert figures["ota_gain"][-1] == pytest.approx(10 ** (111.0 / 20))


def test_front_end_offset_below_vcm():
    figures = model_bench.front_end(gain_output({level: 120.0 for level in headroom.GAIN_LEVELS_MV}),
                                    headroom_record(0.0, -1.5e-3, -1))
    assert figures["ota_offset"] == pytest.approx(-1.5e-3, abs=1e-6)


def test_headroom_term_is_the_loss_finite_gain_leaves():
    # constant gain of 1000: the charge falls short by 1 - (tau / T)(1 - exp(-T / tau)), tau = C A / G
    parameters = model.Parameters(ota_gain=(1000.0, 1000.0), ota_offset=1e-3)
    constant = parameters.capacitance * 1000 / float(model.pair_siemens(model_bench.HEADROOM_KELVIN))
    ratio = model.INTEGRATION_SECONDS / constant
    gain_loss = 1 - (1 - math.exp(-ratio)) / ratio
    assert gain_loss == pytest.approx(0.0069, abs=1e-4)
    assert model_bench.headroom_term(parameters, 0.01) == pytest.approx(0.01 - gain_loss, abs=1e-6)
    assert model_bench.headroom_term(parameters, 0.0) == pytest.approx(-gain_loss, abs=1e-6)


def test_headroom_term_ignores_a_loss_already_set():
    parameters = model.Parameters(ota_gain=(1000.0, 1000.0), headroom_loss=0.05)
    fresh = model.Parameters(ota_gain=(1000.0, 1000.0))
    assert model_bench.headroom_term(parameters, 0.01) == pytest.approx(model_bench.headroom_term(fresh, 0.01))


@pytest.mark.parametrize("direction", [-1, 1])
def test_balance_level_of_a_sweep(direction):
    level = np.arange(0.7, 1.1 + 1e-9, 0.002)
    table = {"v-sweep": level, "balance": direction * 40 * (level - 0.9771)}
    assert model_bench.balance_level(table) == pytest.approx(0.9771, abs=1e-9)


def test_balance_level_needs_one_crossing():
    level = np.arange(0.7, 1.1 + 1e-9, 0.002)
    with pytest.raises(waveform.WaveformError):
        model_bench.balance_level({"v-sweep": level, "balance": level + 1})
    with pytest.raises(waveform.WaveformError):
        model_bench.balance_level({"v-sweep": level, "balance": np.cos(40 * level)})


@pytest.mark.parametrize("trip_mv", [399.9, -399.9])
def test_comparator_without_a_trip_fails(tmp_path, trip_mv):
    with pytest.raises(waveform.WaveformError, match="trip level"):
        model_bench.comparator(f"trip_mv = {trip_mv}\n", str(tmp_path))


def ramp_files(folder, first_clock=16):
    from test_model import ramp_record
    for index, start in enumerate(model_bench.RAMP_STARTS):
        write_record(folder / f"ramp_{start}.dat", ramp_record(first_clock + index % 2, (0.4 + 0.1 * index) * 1e-9))


def test_comparator_reads_trip_and_delay(tmp_path):
    ramp_files(tmp_path)
    trip, overdrive, delay = model_bench.comparator("trip_mv = 76.9\n", str(tmp_path))
    assert trip == pytest.approx(0.055 + 1.25e-3 * 16.5, abs=1e-6)
    assert overdrive[-1] == pytest.approx(1.25e-3, abs=1e-6)
    assert delay[0] == pytest.approx(0.4e-9, abs=0.06e-9)


# nominal parameters from the three block runs' outputs

class Folders:
    def __init__(self, folder):
        self.folder = str(folder)

    def path(self, name, file):
        return os.path.join(self.folder, name, file)


def nominal_outputs(tmp_path, first_clock=16, ratio=0.12, offset=0.0):
    for name in ("headroom", "comparator"):
        (tmp_path / name).mkdir()
    write_record(tmp_path / "headroom" / "headroom.dat", headroom_record(0.0, offset, -1))
    ramp_files(tmp_path / "comparator", first_clock)
    gains = gain_output({level: 120.0 for level in headroom.GAIN_LEVELS_MV})
    return {"headroom": gains, "comparator": "trip_mv = 76.9\n", "mirror": f"ratio = {ratio}\n"}


def test_nominal_parameters_give_the_0k_count(tmp_path, capsys):
    # no pair current at 0 K: the ramp of 1.2 mV a clock meets 75.625 mV after 63.02 clocks, so decision 64 trips
    outputs = nominal_outputs(tmp_path)
    parameters = model_bench.nominal_parameters(outputs, Folders(tmp_path))
    assert parameters.threshold == pytest.approx(0.075625, abs=1e-6)
    assert parameters.mirror_ratio == pytest.approx(0.12)
    assert parameters.comparator_noise == 0.0
    assert int(model.raw_count(0.0, parameters)) == 64
    model_bench.emit_nominal(parameters)
    assert waveform.printed(capsys.readouterr().out, "count_0k") == 64


@pytest.mark.parametrize("ratio, first_clock, count", [(0.06, 16, 127), (0.12, 24, 72), (0.24, 16, 33)])
def test_nominal_count_follows_ratio_and_trip(tmp_path, ratio, first_clock, count):
    parameters = model_bench.nominal_parameters(nominal_outputs(tmp_path, first_clock, ratio), Folders(tmp_path))
    assert int(model.raw_count(0.0, parameters)) == count


def test_nominal_offset_sets_the_0k_charge(tmp_path):
    # the junction 2 mV above vcm draws 80 nA out of the pair at 0 K, so the output starts 25.6 mV high and
    # the ramp meets the trip level after 40.02 clocks
    parameters = model_bench.nominal_parameters(nominal_outputs(tmp_path, offset=2e-3), Folders(tmp_path))
    assert parameters.ota_offset == pytest.approx(2e-3, abs=1e-6)
    assert int(model.raw_count(0.0, parameters)) == 41


@pytest.mark.parametrize("missing", ["mirror", "headroom.dat", "ramp"])
def test_nominal_parameters_fail_on_a_missing_input(tmp_path, missing):
    outputs = nominal_outputs(tmp_path)
    if missing == "mirror":
        outputs["mirror"] = "ratio = \n"
    elif missing == "headroom.dat":
        os.remove(tmp_path / "headroom" / "headroom.dat")
    else:
        os.remove(tmp_path / "comparator" / f"ramp_{model_bench.RAMP_STARTS[3]}.dat")
    with pytest.raises(waveform.WaveformError):
        model_bench.nominal_parameters(outputs, Folders(tmp_path))


