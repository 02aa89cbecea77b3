import os

import numpy as np
import pytest
from conftest import CASES, write_record

from sigil_ramp import overload, readout, waveform

PERIOD = 50e-9


def record(codes, overflow_at=(1,)):
    """One start pulse every 600 clocks, valid rising 560 clocks later with the code on the bus."""
    length = 600 * len(codes) + 20
    time = np.arange(length * 4) * PERIOD / 4
    columns = {"time": time, "v(vdd)": np.full_like(time, 1.8)}
    start = np.zeros_like(time)
    valid = np.zeros_like(time)
    overflow = np.zeros_like(time)
    bus = np.zeros((8, len(time)))
    for index, code in enumerate(codes):
        begin = (600 * index + 2) * PERIOD
        end = begin + 560 * PERIOD
        start[(time >= begin) & (time < begin + PERIOD)] = 1.8
        valid[(time >= end) & (time < end + 3 * PERIOD)] = 1.8
        later = time >= end
        for bit in range(8):
            bus[bit][later] = 1.8 * ((code >> bit) & 1)
        overflow[later] = 1.8 if index in overflow_at else 0.0
    columns.update({"v(start)": start, "v(valid)": valid, "v(overflow)": overflow})
    for bit in range(8):
        columns[f"v(code{bit})"] = bus[bit]
    return columns


def figure(columns):
    return overload.recovery(readout.codes(columns))


def test_known_recovery():
    assert figure(record([122, 255, 122])) == 0
    assert figure(record([122, 255, 125])) == 3


def test_sign_is_after_minus_before():
    assert figure(record([120, 255, 122])) == 2
    assert figure(record([122, 255, 120])) == -2


def test_overload_without_overflow_fails():
    with pytest.raises(waveform.WaveformError, match="overflow"):
        figure(record([122, 255, 122], overflow_at=()))


def test_clamped_2k_code_fails():
    with pytest.raises(waveform.WaveformError):
        figure(record([255, 255, 255], overflow_at=(0, 1, 2)))


def test_missing_conversion_fails():
    with pytest.raises(waveform.WaveformError):
        figure(record([122, 255]))


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["overload"])
    with pytest.raises(SystemExit) as exit_info:
        waveform.main_guard(overload.main)
    assert exit_info.value.code != 0
    assert "overload_recovery_lsb" not in capsys.readouterr().out


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    monkeypatch.setattr("sys.argv", ["overload", "--file", "garbled.dat"])
    with pytest.raises(SystemExit) as exit_info:
        waveform.main_guard(overload.main)
    assert exit_info.value.code != 0
    assert "overload_recovery_lsb" not in capsys.readouterr().out


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    write_record(os.path.join(tmp_path, "overload.dat"), record([122, 255, 123]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["overload"])
    overload.main()
    assert "overload_recovery_lsb = 1\n" in capsys.readouterr().out
