import concurrent.futures
import os
import sys

import pytest

from sigil_ramp import runs, waveform

HEADER = """* kit header
.param MC_MM_SWITCH=0
.lib /kit/models.lib tt
.option seed=1 method=gear
"""


def runner(tmp_path, monkeypatch, header=HEADER):
    path = tmp_path / "header.spice"
    path.write_text(header)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    return runs.Runner(str(tmp_path))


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
        runs.Runner(str(tmp_path))


# runs at once

def cores(monkeypatch, affinity, grant):
    monkeypatch.setattr(runs.os, "sched_getaffinity", lambda pid: set(range(affinity)))
    if grant is None:
        monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    else:
        monkeypatch.setenv("OMP_NUM_THREADS", grant)


@pytest.mark.parametrize("affinity, grant, expected", [
    (8, "1", 1), (8, "3", 3), (3, "8", 3), (2, None, 2), (5, None, 5), (1, "1", 1)])
def test_granted_cores(monkeypatch, affinity, grant, expected):
    cores(monkeypatch, affinity, grant)
    assert runs.granted_cores() == expected


@pytest.mark.parametrize("grant", ["", "0", "-2", "two", "1.5", "2,1", " 2", "02x"])
def test_a_garbled_grant_fails(monkeypatch, grant):
    cores(monkeypatch, 8, grant)
    with pytest.raises(waveform.WaveformError, match="OMP_NUM_THREADS"):
        runs.granted_cores()


def python(code):
    return [sys.executable, "-c", code]


def quick_runs(tmp_path, count):
    made = []
    for index in range(count):
        folder = tmp_path / f"run_{index}"
        folder.mkdir()
        made.append((f"run_{index}", python(f"print('value = {index}')"), str(folder)))
    return made


class Pool(concurrent.futures.ThreadPoolExecutor):
    widths = []

    def __init__(self, max_workers):
        Pool.widths.append(max_workers)
        super().__init__(max_workers=max_workers)


@pytest.mark.parametrize("affinity, grant, limit, width", [
    (8, "1", None, 1), (8, "2", None, 2), (2, "6", None, 2), (3, None, None, 3), (8, "1", 2, 2), (2, "1", 4, 2)])
def test_runs_at_once_follow_the_grant_and_the_affinity(tmp_path, monkeypatch, affinity, grant, limit, width):
    cores(monkeypatch, affinity, grant)
    Pool.widths = []
    monkeypatch.setattr(runs.concurrent.futures, "ThreadPoolExecutor", Pool)
    outputs = runs.run_side_by_side(quick_runs(tmp_path, 4), limit=limit)
    assert Pool.widths == [width]
    assert len(outputs) == 4


@pytest.mark.parametrize("limit", [0, -1, 1.5, "2", True])
def test_a_limit_that_is_not_a_count_fails(tmp_path, limit):
    with pytest.raises(waveform.WaveformError):
        runs.run_side_by_side(quick_runs(tmp_path, 2), limit=limit)


def test_a_garbled_grant_fails_before_any_run(tmp_path, monkeypatch):
    cores(monkeypatch, 8, "all")
    made = quick_runs(tmp_path, 2)
    with pytest.raises(waveform.WaveformError, match="OMP_NUM_THREADS"):
        runs.run_side_by_side(made)
    assert not [folder for _, _, folder in made if os.listdir(folder)]


def test_runs_side_by_side_keep_their_order(tmp_path):
    made = quick_runs(tmp_path, 6)
    outputs = runs.run_side_by_side(made, limit=3)
    assert list(outputs) == [name for name, _, _ in made]
    assert [waveform.printed(output, "value") for output in outputs.values()] == list(range(6))


SLOW_RUN = """import time
for _ in range(6000):
    time.sleep(0.05)
open("finished", "w").close()
"""


@pytest.mark.parametrize("failing", ["import sys; sys.exit(2)", "print('Error: no such vector')"])
def test_a_failed_run_ends_the_others(tmp_path, monkeypatch, failing):
    # a slow run that is not ended writes its marker after about five minutes
    cores(monkeypatch, 4, None)
    made = []
    for index in range(5):
        folder = tmp_path / f"run_{index}"
        folder.mkdir()
        made.append((f"run_{index}", python(failing if index == 2 else SLOW_RUN), str(folder)))
    with pytest.raises(waveform.WaveformError, match="run_2"):
        runs.run_side_by_side(made, limit=4)
    assert not [name for name, _, folder in made if os.path.exists(os.path.join(folder, "finished"))]
