import sys

import numpy as np
import pytest

from conftest import write_record
from sigil_ramp import startup

TIME = np.linspace(0, 20e-6, 20001)


def ramp_record(ramp_seconds, tau, final_amps=2e-6, name="fast"):
    supply = 1.8 * np.clip(TIME / ramp_seconds, 0, 1)
    current = final_amps * (1 - np.exp(-TIME / tau))
    supply_name, current_names = startup.ramp_columns(name)
    columns = {supply_name: supply}
    for current_name in current_names:
        columns[current_name] = current
    return columns


def test_known_settling():
    # 5 % is reached at tau * ln 20; the supply passes 90 % at 0.9 us
    record = ramp_record(1e-6, 1e-6)
    seconds, started = startup.settle_time(TIME, record["v(vfast)"], [record["i(v.xfast.vbias_supply)"]])
    assert started
    assert seconds == pytest.approx(np.log(20) * 1e-6 - 0.9e-6, abs=5e-9)


def test_never_started_reads_long():
    record = ramp_record(1e-6, 1e-6, final_amps=0.0)
    seconds, started = startup.settle_time(TIME, record["v(vfast)"], [record["i(v.xfast.vbias_supply)"]])
    assert not started
    assert seconds == pytest.approx(20e-6 - 0.9e-6, rel=1e-3)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_worst_of_two_ramps_either_order(order):
    table = {"time": TIME}
    table.update(ramp_record(1e-6, 3e-6, name="fast"))
    table.update(ramp_record(1e-6, 1e-6, name="slow"))
    each, worst = startup.worst_startup(table, list(order))
    assert worst == pytest.approx(each["fast"][0])
    assert each["fast"][0] > each["slow"][0]


def current(tau, final_amps=2e-6):
    return final_amps * (1 - np.exp(-TIME / tau))


@pytest.mark.parametrize("taus", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_slowest_current_sets_the_time_in_either_order(taus):
    supply = ramp_record(1e-6, 1e-6)["v(vfast)"]
    seconds, started = startup.settle_time(TIME, supply, [current(tau) for tau in taus])
    assert started
    # the 3 us current ends 0.13 % short of its own final value
    final = 1 - np.exp(-TIME[-1] / 3e-6)
    assert seconds == pytest.approx(-3e-6 * np.log(1 - 0.95 * final) - 0.9e-6, abs=5e-9)


@pytest.mark.parametrize("finals", [(2e-6, 0.0), (0.0, 2e-6)])
def test_one_current_never_started_in_either_order(finals):
    supply = ramp_record(1e-6, 1e-6)["v(vfast)"]
    seconds, started = startup.settle_time(TIME, supply, [current(1e-6, final) for final in finals])
    assert not started
    assert seconds == pytest.approx(20e-6 - 0.9e-6, rel=1e-3)


def test_no_current_fails():
    with pytest.raises(startup.waveform.WaveformError):
        startup.settle_time(TIME, ramp_record(1e-6, 1e-6)["v(vfast)"], [])


def run_main(monkeypatch, folder, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(sys, "argv", ["startup", "--file", name])
    startup.main()


def full_record(path):
    columns = {"time": TIME}
    columns.update(ramp_record(1e-6, 1e-6, name="fast"))
    columns.update(ramp_record(10e-6, 1e-6, name="slow"))
    return write_record(path, columns)


def test_main_reads_a_whole_record(tmp_path, monkeypatch, capsys):
    full_record(tmp_path / "startup.dat")
    run_main(monkeypatch, tmp_path, "startup.dat")
    assert "startup_us = " in capsys.readouterr().out


def test_missing_record_fails(tmp_path, monkeypatch):
    with pytest.raises(startup.waveform.WaveformError, match="missing"):
        run_main(monkeypatch, tmp_path, "startup.dat")


def test_garbled_record_fails(tmp_path, monkeypatch):
    path = full_record(tmp_path / "startup.dat")
    with open(path) as handle:
        lines = handle.readlines()
    lines[5000] = lines[5000].replace("e-", "x-", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(startup.waveform.WaveformError, match="unparsed"):
        run_main(monkeypatch, tmp_path, "startup.dat")


def test_record_without_a_current_fails(tmp_path, monkeypatch):
    columns = {"time": TIME}
    columns.update(ramp_record(1e-6, 1e-6, name="fast"))
    columns.update(ramp_record(10e-6, 1e-6, name="slow"))
    del columns[startup.ramp_columns("slow")[1][-1]]
    write_record(tmp_path / "startup.dat", columns)
    with pytest.raises(startup.waveform.WaveformError, match="no column"):
        run_main(monkeypatch, tmp_path, "startup.dat")
