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
