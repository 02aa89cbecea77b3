import os
import shutil
import subprocess

import pytest

from conftest import CASES
from sigil_ramp import logic, model

FAULTS = os.path.join(logic.ROOT, "tests", "faults")
# the vector count of the runs that wrote the logs in tests/cases
CASE_VECTORS = 135


def last(steps):
    return logic.predict(steps)[-1]


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def patched_copy(tmp_path, patch=None):
    shutil.copytree(os.path.join(logic.ROOT, "logic"), tmp_path / "logic")
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", os.path.join(FAULTS, patch)], cwd=tmp_path, check=True)
    run = tmp_path / "run"
    run.mkdir()
    return str(tmp_path), str(run)


# predictions

def test_calibration_at_70_then_70_reads_4():
    vector = last([logic.convert(70, cal=True), logic.convert(70)])
    assert (vector.code, vector.valid, vector.overflow) == (4, 1, 0)


def test_count_1_after_reset_clamps_low():
    vector = last([logic.idle_reset(), logic.convert(1)])
    assert (vector.code, vector.overflow) == (0, 1)


def test_count_300_after_reset_reads_239():
    vector = last([logic.convert(300)])
    assert (vector.code, vector.overflow) == (239, 0)


def test_count_511_is_overflow():
    vector = last([logic.convert(511, cal=True), logic.convert(511)])
    assert (vector.code, vector.overflow) == (4, 1)
    assert vector.finish == logic.DEINTEGRATE_CLOCK + model.FULL_COUNT


def test_calibration_limits_code_and_stores_raw_count():
    vectors = logic.predict([logic.convert(300, cal=True), logic.convert(100)])
    assert (vectors[0].code, vectors[0].overflow) == (255, 1)
    assert (vectors[1].code, vectors[1].overflow) == (0, 1)


def test_reset_restores_design_stored_count():
    vectors = logic.predict([
        logic.convert(80, cal=True),
        logic.convert(150, True, "reset", "done", 0),
        logic.convert(100),
    ])
    assert (vectors[1].code, vectors[1].valid, vectors[1].overflow) == (0, 0, 0)
    assert vectors[1].at == logic.DEINTEGRATE_CLOCK + 150
    assert vectors[2].code == 100 - model.DESIGN_STORED + model.CODE_OFFSET


def test_modes_set_the_first_deintegration_clock():
    assert logic.DEINTEGRATE_CLOCK == logic.deintegrate_clock(0b00) == 40
    assert [logic.deintegrate_clock(mode) for mode in (0b01, 0b10, 0b11)] == [72, 24, 40]
    vector = last([logic.convert(100, mode=0b01)])
    assert (vector.ramp, vector.finish) == (72, 172)


def test_calibration_in_one_mode_marks_the_others_stale():
    vectors = logic.predict([logic.convert(61, cal=True, mode=0b01)]
                            + [logic.convert(150, mode=mode) for mode in logic.MODES])
    assert [vector.stale for vector in vectors] == [0, 1, 0, 1, 1]
    assert [vector.code for vector in vectors[1:]] == [93] * 4


def test_both_names_of_the_32_clock_mode_share_one_calibration():
    vectors = logic.predict([logic.convert(61, cal=True, mode=0b11), logic.convert(150, mode=0b00),
                             logic.convert(150, mode=0b10), logic.convert(150, mode=0b11)])
    assert [vector.stale for vector in vectors] == [0, 0, 1, 0]


def test_reset_restores_the_32_clock_span():
    vectors = logic.predict([
        logic.convert(61, cal=True, mode=0b10),
        logic.convert(150, mode=0b00),
        logic.convert(150, False, "reset", "integrate", 15, mode=0b10),
        logic.convert(150, mode=0b00),
        logic.convert(150, mode=0b10),
    ])
    assert [vector.stale for vector in vectors] == [0, 1, 0, 0, 1]
    assert vectors[2].at == logic.CLEAR_CLOCKS + 15


def test_event_outside_its_phase_raises():
    with pytest.raises(logic.LogicError):
        logic.predict([logic.convert(100, False, "mode", "integrate", 16, mode=0b10, event_mode=0b01)])
    with pytest.raises(logic.LogicError):
        logic.predict([logic.convert(100, False, "reset", "deintegrate", 100)])


def test_plan_covers_modes():
    steps = logic.plan()
    vectors = logic.predict(steps)
    for mode in logic.MODES:
        stale = {vector.stale for vector in vectors if vector.operation == "convert" and vector.mode == mode}
        assert stale == {0, 1}
        for event in ("mode", "reset"):
            phases = {(step.phase, step.offset) for step in steps if step.mode == mode and step.event == event}
            assert set(logic.busy_phases(mode, 139 if event == "mode" else 149)) <= phases
    moved = [step for step in steps if step.event == "mode"]
    assert all(model.integrate_clocks(step.event_mode) != model.integrate_clocks(step.mode) for step in moved)
    assert any(step.cal for step in moved) and not all(step.cal for step in moved)
    changes = {(first.mode, second.mode) for first, second in zip(steps, steps[1:])}
    assert {(0b01, 0b10), (0b10, 0b01), (0b11, 0b00), (0b00, 0b10)} <= changes


def test_plan_covers_edges():
    vectors = logic.predict(logic.plan())
    counts = {vector.count for vector in vectors if vector.operation == "convert"}
    assert {1, 2, 3, 254, 255, 256, 509, 510, 511} <= counts
    assert any(vector.code == 255 and not vector.overflow and not vector.cal for vector in vectors)
    assert any(vector.code == 0 and not vector.overflow and vector.valid for vector in vectors)
    phases = {step.phase for step in logic.plan() if step.event == "reset"}
    assert phases == {"idle", "clear", "integrate", "deintegrate", "done"}


# logs

def test_bench_log_passed():
    assert logic.bench_failures(read_case("logic_bench_passed.log"), CASE_VECTORS) == 0


def test_bench_log_failed():
    assert logic.bench_failures(read_case("logic_bench_failed.log"), CASE_VECTORS) == 2


@pytest.mark.parametrize("name", ["logic_bench_truncated.log", "logic_bench_garbled.log"])
def test_bench_log_unreadable_raises(name):
    with pytest.raises(logic.LogicError):
        logic.bench_failures(read_case(name), CASE_VECTORS)


def test_bench_log_short_of_vectors_raises():
    with pytest.raises(logic.LogicError):
        logic.bench_failures(read_case("logic_bench_passed.log"), CASE_VECTORS + 1)


def test_bench_log_clock_limit_raises():
    with pytest.raises(logic.LogicError):
        logic.bench_failures("bench: clock limit of 200000 reached\n", CASE_VECTORS)


def test_reset_log():
    assert logic.reset_unknowns(read_case("reset_test_passed.log")) == 0
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns(read_case("reset_test_truncated.log"))


# planted bugs

def test_reset_test_passes_unpatched(tmp_path):
    root, run = patched_copy(tmp_path)
    assert logic.run_reset_test(root, run) == 0


def test_reset_test_finds_unreset_register(tmp_path):
    root, run = patched_copy(tmp_path, "reset_register_unreset.patch")
    assert logic.run_reset_test(root, run) > 0


def test_bench_finds_clamp_off_by_one(tmp_path):
    root, run = patched_copy(tmp_path, "clamp_high_off_by_one.patch")
    assert logic.run_bench(root, run) > 0


def test_bench_finds_late_strobe_enable(tmp_path):
    root, run = patched_copy(tmp_path, "strobe_enable_late.patch")
    assert logic.run_bench(root, run) > 0


def test_bench_finds_mode_read_live(tmp_path):
    root, run = patched_copy(tmp_path, "mode_read_live.patch")
    assert logic.run_bench(root, run) > 0
