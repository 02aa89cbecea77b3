import math
import os
import sys

import numpy as np
import pytest

from conftest import write_record
from sigil_ramp import headroom, model, model_bench, waveform
from test_headroom import gain_output, record as headroom_record

HEADER = """* kit header
.param MC_MM_SWITCH=0
.lib /kit/models.lib tt
.option seed=1 method=gear
"""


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


def runner(tmp_path, monkeypatch, header=HEADER):
    path = tmp_path / "header.spice"
    path.write_text(header)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    return model_bench.Runner(str(tmp_path))


def test_mismatch_header_turns_mismatch_on(tmp_path, monkeypatch):
    text = runner(tmp_path, monkeypatch).mismatch_header(117)
    assert ".param MC_MM_SWITCH=1" in text
    assert "MC_MM_SWITCH=0" not in text
    assert ".option seed=117 method=gear" in text
    assert ".lib /kit/models.lib tt" in text


@pytest.mark.parametrize("header", [HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"),
                                    HEADER.replace(".option seed=1 ", ".option ")])
def test_mismatch_header_without_switch_or_seed_fails(tmp_path, monkeypatch, header):
    with pytest.raises(waveform.WaveformError):
        runner(tmp_path, monkeypatch, header).mismatch_header(101)


def test_unset_header_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(waveform.WaveformError, match="SIGNOFF_HEADER"):
        model_bench.Runner(str(tmp_path))


@pytest.mark.parametrize("trip_mv", [399.9, -399.9])
def test_comparator_without_a_trip_fails(tmp_path, trip_mv):
    with pytest.raises(waveform.WaveformError, match="trip level"):
        model_bench.comparator(f"trip_mv = {trip_mv}\n", str(tmp_path), "comparator_noise_uv = 100\n")


def test_comparator_reads_trip_delay_and_noise(tmp_path):
    from test_model import ramp_record
    for index, start in enumerate(model_bench.RAMP_STARTS):
        write_record(tmp_path / f"ramp_{start}.dat", ramp_record(16 + index % 2, (0.4 + 0.1 * index) * 1e-9))
    trip, overdrive, delay, noise = model_bench.comparator("trip_mv = 76.9\n", str(tmp_path),
                                                           "comparator_noise_uv = 100.19\n")
    assert trip == pytest.approx(0.055 + 1.25e-3 * 16.5, abs=1e-6)
    assert overdrive[-1] == pytest.approx(1.25e-3, abs=1e-6)
    assert noise == pytest.approx(100.19e-6)


def python(code):
    return [sys.executable, "-c", code]


def test_runs_side_by_side_keep_their_order(tmp_path):
    runs = []
    for index in range(6):
        folder = tmp_path / f"run_{index}"
        folder.mkdir()
        runs.append((f"run_{index}", python(f"print('value = {index}')"), str(folder)))
    outputs = model_bench.run_side_by_side(runs, limit=3)
    assert list(outputs) == [name for name, _, _ in runs]
    assert [waveform.printed(output, "value") for output in outputs.values()] == list(range(6))


SLOW_RUN = """import time
for _ in range(6000):
    time.sleep(0.05)
open("finished", "w").close()
"""


@pytest.mark.parametrize("failing", ["import sys; sys.exit(2)", "print('Error: no such vector')"])
def test_a_failed_run_ends_the_others(tmp_path, failing):
    # a slow run that is not ended writes its marker after about five minutes
    runs = []
    for index in range(5):
        folder = tmp_path / f"run_{index}"
        folder.mkdir()
        runs.append((f"run_{index}", python(failing if index == 2 else SLOW_RUN), str(folder)))
    with pytest.raises(waveform.WaveformError, match="run_2"):
        model_bench.run_side_by_side(runs, limit=4)
    assert not [name for name, _, folder in runs if os.path.exists(os.path.join(folder, "finished"))]
