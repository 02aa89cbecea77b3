import numpy as np
import pytest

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
