import sys

import numpy as np
import pytest

from conftest import write_record
from sigil_ramp import headroom

CAP = 5e-12
RDET, RREF, VDET, VREF = 42680.0, 50000.0, 1.25, 0.55


def pair_current(vsum):
    return (VDET - vsum) / RDET - (vsum - VREF) / RREF


def pulse(time, intervals, edge=1e-9):
    """Control levels with 1 ns edges centred on each interval's ends."""
    points = [(time[0] - 1e-6, 0.0)]
    for begin, end in intervals:
        points += [(begin - edge / 2, 0.0), (begin + edge / 2, 1.8), (end - edge / 2, 1.8), (end + edge / 2, 0.0)]
    points = sorted(points)
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def record(deviation, offset, direction, residue_lsb=0.0, clocks=32, window=None):
    """Reset to 0.4 us, integrate for `clocks` of 50 ns, reset for 0.4 us; the swing is off by `deviation`.

    `window` draws the integrate control over another length than the charge was integrated for.
    """
    seconds = clocks * 50e-9
    end = 0.4e-6 + (seconds if window is None else window)
    time = np.linspace(0, end + 0.5e-6, int(round((end + 0.5e-6) / 1e-9)) + 1)
    vsum = np.full_like(time, 0.9 + offset)
    charge = seconds * pair_current(0.9 + offset) * (1 + deviation)
    swing = direction * charge / CAP
    share = np.clip((time - 0.4e-6) / (end - 0.4e-6), 0, 1)
    capacitor = swing * share
    after = time > end
    capacitor[after] = swing + (residue_lsb * headroom.LSB_COULOMB / CAP - swing) * np.clip((time[after] - end) / 0.1e-6, 0, 1)
    integrate = pulse(time, [(0.4e-6, end)])
    reset = pulse(time, [(-1e-6, 0.4e-6), (end, end + 0.4e-6)])
    return {
        "time": time, "v(out)": vsum + capacitor, "v(sum)": vsum, "v(integrate)": integrate, "v(reset)": reset,
        "ipair": pair_current(vsum), "cbench": np.full_like(time, CAP),
    }


@pytest.mark.parametrize("deviation", [-0.003, 0.003])
@pytest.mark.parametrize("offset", [-1e-4, 1e-4])
@pytest.mark.parametrize("direction", [-1, 1])
def test_short_or_over_reads_magnitude(deviation, offset, direction):
    error_pct, _ = headroom.charge_error(record(deviation, offset, direction))
    assert error_pct == pytest.approx(0.3, abs=0.005)


@pytest.mark.parametrize("clocks", [16, 32, 64])
def test_integration_time_from_the_record(clocks):
    table = record(0.003, 0.0, -1, clocks=clocks)
    assert headroom.integration(table).seconds == pytest.approx(clocks * 50e-9, rel=1e-12)
    error_pct, _ = headroom.charge_error(table)
    assert error_pct == pytest.approx(0.3, abs=0.005)


def test_window_sets_the_reference_charge():
    # the charge of 16 clocks stored over a window drawn 32 clocks long is half the reference
    error_pct, _ = headroom.charge_error(record(0.0, 0.0, -1, clocks=16, window=32 * 50e-9))
    assert error_pct == pytest.approx(50, abs=0.1)


@pytest.mark.parametrize("window", [16.5 * 50e-9, 31.8 * 50e-9, 0.04 * 50e-9])
def test_window_off_whole_clocks_fails(window):
    with pytest.raises(headroom.waveform.WaveformError, match="whole number of clocks"):
        headroom.charge_error(record(0.0, 0.0, -1, clocks=16, window=window))


def test_wrong_capacitance_by_two_shows():
    table = record(0.0, 0.0, -1)
    table["cbench"] = table["cbench"] * 2
    error_pct, _ = headroom.charge_error(table)
    assert error_pct == pytest.approx(100, abs=0.1)


def test_reset_residue():
    _, residue = headroom.charge_error(record(0.0, 0.0, -1, residue_lsb=0.5))
    assert residue == pytest.approx(0.5, abs=0.01)


def test_truncated_before_second_reset_fails():
    table = record(0.0, 0.0, -1)
    keep = table["time"] < 2.1e-6
    table = {name: values[keep] for name, values in table.items()}
    with pytest.raises(headroom.waveform.WaveformError):
        headroom.charge_error(table)


def terms_record(step, other, direction):
    """Junction current off its reset level by `step` during integration, capacitor off the delivered charge by `other`."""
    table = record(0.0, 0.0, direction)
    time = table["time"]
    inside = (time >= 0.4e-6) & (time <= 2.0e-6)
    table["ipair"] = np.where(inside, table["ipair"] * (1 + step), table["ipair"])
    table["v(out)"] = table["v(sum)"] + (table["v(out)"] - table["v(sum)"]) * (1 + step) * (1 + other)
    return table


@pytest.mark.parametrize("direction", [-1, 1])
def test_error_terms_known_answer(direction):
    step_pct, other_pct = headroom.error_terms(terms_record(-0.001, 0.002, direction))
    assert step_pct == pytest.approx(0.1, abs=0.005)
    assert other_pct == pytest.approx(0.2, abs=0.005)


def test_error_terms_swapped():
    step_pct, other_pct = headroom.error_terms(terms_record(0.002, -0.001, -1))
    assert step_pct == pytest.approx(0.2, abs=0.005)
    assert other_pct == pytest.approx(0.1, abs=0.005)


def test_error_terms_of_a_truncated_record_fail():
    table = terms_record(-0.001, 0.002, -1)
    keep = table["time"] < 1.5e-6
    with pytest.raises(headroom.waveform.WaveformError):
        headroom.error_terms({name: values[keep] for name, values in table.items()})

def gain_output(gains):
    lines = ["Reset re-loads circuit"]
    for level, gain in gains.items():
        lines += ["No. of Data Rows : 1", f"ota_gain_db_at_{level}mv = {gain}"]
    return "\n".join(lines) + "\ncbench_pf = 5.2922\n"


def curve():
    return {level: 120.0 - 0.01 * abs(level - 600) for level in headroom.GAIN_LEVELS_MV}


def test_least_gain_above_440_mv():
    gains = curve()
    gains[400] = 90.0
    gains[850] = 101.5
    assert headroom.least_gain(headroom.gain_curve(gain_output(gains))) == pytest.approx(101.5)


@pytest.mark.parametrize("low", [450, 1000])
def test_least_gain_at_either_end(low):
    gains = curve()
    gains[low] = 80.25
    assert headroom.least_gain(headroom.gain_curve(gain_output(gains))) == pytest.approx(80.25)


def test_curve_keeps_every_level():
    parsed = headroom.gain_curve(gain_output(curve()))
    assert list(parsed) == list(headroom.GAIN_LEVELS_MV)
    assert parsed[400] == pytest.approx(118.0)


@pytest.mark.parametrize("value", ["nan", "-nan", "NaN", "inf", "1.2.3", "", "v(gain)"])
def test_bad_gain_fails(value):
    gains = curve()
    gains[700] = value
    with pytest.raises(headroom.waveform.WaveformError):
        headroom.gain_curve(gain_output(gains))


def test_missing_level_fails():
    gains = curve()
    del gains[950]
    with pytest.raises(headroom.waveform.WaveformError, match="950"):
        headroom.gain_curve(gain_output(gains))


def test_unknown_level_fails():
    gains = curve()
    gains[425] = 119.0
    with pytest.raises(headroom.waveform.WaveformError, match="425"):
        headroom.gain_curve(gain_output(gains))


def test_repeated_level_fails():
    text = gain_output(curve()) + "ota_gain_db_at_700mv = 119.4\n"
    with pytest.raises(headroom.waveform.WaveformError, match="twice"):
        headroom.gain_curve(text)


def test_no_curve_fails():
    with pytest.raises(headroom.waveform.WaveformError):
        headroom.gain_curve("cbench_pf = 5.2922\n")


def test_main_prints_the_least_gain(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "headroom.dat", record(0.0, 0.0, -1))
    gains = curve()
    gains[900] = 100.0
    (tmp_path / "run.log").write_text(gain_output(gains))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["headroom"])
    headroom.main()
    assert "ota_gain_db_min = 100\n" in capsys.readouterr().out


def test_main_without_the_deck_output_fails(tmp_path, monkeypatch):
    write_record(tmp_path / "headroom.dat", record(0.0, 0.0, -1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["headroom"])
    with pytest.raises(headroom.waveform.WaveformError, match="run.log"):
        headroom.main()
