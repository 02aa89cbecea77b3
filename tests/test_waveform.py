import os

import numpy as np
import pytest

from conftest import CASES, write_record
from sigil_ramp import waveform


def test_reads_columns(tmp_path):
    path = write_record(tmp_path / "a.dat", {"time": [0, 1e-9, 2e-9], "v(a)": [0.0, 0.5, 1.0]})
    table = waveform.read(path, ["v(a)"])
    assert table["v(a)"][2] == 1.0


@pytest.mark.parametrize("name", ["truncated.dat", "short_row.dat", "garbled.dat", "absent.dat"])
def test_bad_files_fail(name):
    with pytest.raises(waveform.WaveformError):
        waveform.read(os.path.join(CASES, name))


def test_missing_column_fails(tmp_path):
    path = write_record(tmp_path / "a.dat", {"time": [0, 1e-9], "v(a)": [0.0, 0.5]})
    with pytest.raises(waveform.WaveformError):
        waveform.read(path, ["v(b)"])


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert waveform.crossings(time, signal, 0.25, +1) == pytest.approx([0.25])
    assert waveform.crossings(time, signal, 0.25, -1) == pytest.approx([2.75])


def test_printed_value_must_appear_once():
    assert waveform.printed("a = 1\nlatch_noise_uv = 12.5\n", "latch_noise_uv") == 12.5
    with pytest.raises(waveform.WaveformError):
        waveform.printed("latch_noise_uv = 1\nlatch_noise_uv = 2\n", "latch_noise_uv")
    with pytest.raises(waveform.WaveformError):
        waveform.printed("nothing here\n", "latch_noise_uv")
    with pytest.raises(waveform.WaveformError):
        waveform.printed("latch_noise_uv = nan\n", "latch_noise_uv")
