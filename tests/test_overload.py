import os

import pytest
from conftest import CASES, conversion_record, write_record

from sigil_ramp import overload, readout, waveform



def record(codes, overflow_at=(1,)):
    """One start pulse every 600 clocks, valid rising 560 clocks later with the code on the bus."""
    return conversion_record(codes, 600, 2, 560, 20, samples=4, overflow_at=overflow_at)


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
