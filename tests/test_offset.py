import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, write_record
from sigil_ramp import offset, waveform

VDD = 1.8
VCM = 0.9
PERIOD = 50e-9
# the bench's clock: 1 ns edges, high from 1 ns to 25 ns, evaluating on the falling edge centred at 25.5 ns
FALLING_MIDDLE = 25.5e-9


def clock(time):
    phase = np.mod(time, PERIOD)
    return VDD * np.interp(phase, [0, 1e-9, 25e-9, 26e-9, PERIOD], [0, 1, 1, 0, 0])


def ramp_record(threshold, start=0.073, stop=0.077, clocks=80, delay=0.6e-9, first_high=False, late=False):
    """Rising ramp over `clocks` clocks; each decision follows its falling edge by `delay` and holds."""
    duration = clocks * PERIOD
    time = np.arange(0, duration, 0.1e-9)
    level = start + (stop - start) * time / duration
    edges = FALLING_MIDDLE + PERIOD * np.arange(clocks)
    levels = start + (stop - start) * edges / duration
    decision = np.zeros_like(time)
    for edge, value in zip(edges, levels):
        rise = edge + (PERIOD if late else delay)
        decision[(time >= rise) & (time < rise + PERIOD - 0.2e-9)] = VDD if value > threshold else 0.0
    if first_high:
        decision[(time > FALLING_MIDDLE) & (time < FALLING_MIDDLE + PERIOD)] = VDD
    return {"time": time, "v(decision)": decision, "v(clock)": clock(time),
            "v(level_source)": VCM + level, "v(vcm)": np.full_like(time, VCM)}


def expected(threshold, start=0.073, stop=0.077, clocks=80):
    edges = FALLING_MIDDLE + PERIOD * np.arange(clocks)
    levels = start + (stop - start) * edges / (clocks * PERIOD)
    return levels[levels > threshold][0]


@pytest.mark.parametrize("threshold", [0.074012, 0.075987])
def test_reads_the_level_at_the_first_tripping_edge(threshold):
    read = offset.ramp_threshold(ramp_record(threshold))
    assert read == pytest.approx(expected(threshold), abs=1e-8)
    assert 0 < read - threshold <= 0.05e-3


def test_reads_above_vcm_not_above_ground():
    table = ramp_record(0.0745)
    table["v(level_source)"] = table["v(level_source)"] + 0.3
    table["v(vcm)"] = table["v(vcm)"] + 0.3
    assert offset.ramp_threshold(table) == pytest.approx(expected(0.0745), abs=1e-8)


def test_first_decision_high_fails():
    with pytest.raises(waveform.WaveformError, match="first decision"):
        offset.ramp_threshold(ramp_record(0.0745, first_high=True))


def test_threshold_above_the_ramp_fails():
    with pytest.raises(waveform.WaveformError, match="never trips"):
        offset.ramp_threshold(ramp_record(0.078))


def test_decision_after_its_sampling_edge_fails():
    with pytest.raises(waveform.WaveformError, match="after its sampling edge"):
        offset.ramp_threshold(ramp_record(0.0745, late=True))


def test_offset_of_reset_level_and_threshold():
    # 11.04 LSB per mV of reset level, one LSB per 1.25 mV of threshold, 53.76 LSB per kelvin
    assert offset.offset_kelvin(-1e-3, 0.075) == pytest.approx(11.04 / 53.76, rel=1e-9)
    assert offset.offset_kelvin(1e-3, 0.075) == pytest.approx(-11.04 / 53.76, rel=1e-9)
    assert offset.offset_kelvin(0.0, 0.07625) == pytest.approx(1 / 53.76, rel=1e-9)
    assert offset.offset_kelvin(0.0, 0.07375) == pytest.approx(-1 / 53.76, rel=1e-9)


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    return subprocess.run([sys.executable, "-m", "sigil_ramp.offset"], cwd=root, env=environment,
                          capture_output=True, text=True)


def test_main_prints_threshold_and_offset(tmp_path):
    write_record(tmp_path / "offset.dat", ramp_record(0.0745))
    (tmp_path / "run.log").write_text("vos_mv = -0.956997\n")
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    threshold = expected(0.0745)
    assert waveform.printed(result.stdout, "threshold_mv") == pytest.approx(threshold * 1000, abs=1e-5)
    assert waveform.printed(result.stdout, "offset_k") == pytest.approx(
        (0.956997 * 11.04 + (threshold * 1000 - 75) / 1.25) / 53.76, abs=1e-6)


@pytest.mark.parametrize("log", ["", "vos_mv = nan\n", "vos_mv = 1\nvos_mv = 2\n"])
def test_main_without_one_reset_level_fails(tmp_path, log):
    write_record(tmp_path / "offset.dat", ramp_record(0.0745))
    (tmp_path / "run.log").write_text(log)
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "offset_k" not in result.stdout


def test_main_without_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("vos_mv = 0.1\n")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_main_with_garbled_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("vos_mv = 0.1\n")
    with open(os.path.join(CASES, "garbled.dat")) as handle:
        (tmp_path / "offset.dat").write_text(handle.read())
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "offset_k" not in result.stdout
