import numpy as np
import pytest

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


def record(deviation, offset, direction, residue_lsb=0.0):
    """Reset to 0.4 us, integrate to 2.0 us, reset to 2.4 us; the swing is off by `deviation`."""
    time = np.linspace(0, 2.5e-6, 2501)
    vsum = np.full_like(time, 0.9 + offset)
    charge = headroom.INTEGRATION_SECONDS * pair_current(0.9 + offset) * (1 + deviation)
    swing = direction * charge / CAP
    share = np.clip((time - 0.4e-6) / 1.6e-6, 0, 1)
    capacitor = swing * share
    after = time > 2.0e-6
    capacitor[after] = swing + (residue_lsb * headroom.LSB_COULOMB / CAP - swing) * np.clip((time[after] - 2.0e-6) / 0.1e-6, 0, 1)
    integrate = pulse(time, [(0.4e-6, 2.0e-6)])
    reset = pulse(time, [(-1e-6, 0.4e-6), (2.0e-6, 2.4e-6)])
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
