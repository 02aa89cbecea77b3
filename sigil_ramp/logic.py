import argparse
import collections
import glob
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from . import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLEAR_CLOCKS = 8
# the first de-integration clock, counted in rising edges from the one that samples start
DEINTEGRATE_CLOCK = CLEAR_CLOCKS + model.INTEGRATE_CLOCKS
JOBS = 2
SWEEP_KELVINS = np.linspace(0, 4, 9)

VECTORS = "vectors.txt"
BENCH_SUMMARY = re.compile(r"bench: (\d+) vectors, (\d+) checks, (\d+) failures")
RESET_SUMMARY = re.compile(r"reset test: (\d+) samples, (\d+) unknown output bits")

Step = collections.namedtuple("Step", "operation count cal event phase offset")
Vector = collections.namedtuple("Vector", "operation count cal event at finish code valid overflow")


class LogicError(Exception):
    pass


# stimulus

def convert(count, cal=False, event="none", phase="clear", offset=0):
    return Step("convert", int(count), bool(cal), event, phase, offset)


def idle_reset(clocks=2):
    return Step("idle", 0, False, "reset", "idle", clocks)


def sweep_counts():
    return [int(count) for count in model.raw_count(SWEEP_KELVINS)]


def plan():
    sweep = [convert(count) for count in sweep_counts()]
    steps = [idle_reset()]

    # power-up stored count
    steps += [convert(1), convert(300)] + sweep

    # calibrated at 0 K
    steps += [convert(sweep[0].count, cal=True)] + sweep
    steps += [convert(70, cal=True), convert(70)]

    # counts near zero
    steps += [convert(1), convert(2), convert(3)]
    steps += [convert(1, cal=True), convert(1), convert(2)]
    steps += [convert(3, cal=True), convert(1), convert(2), convert(3)]

    # clamp high from a low stored count
    steps += [convert(254), convert(255), convert(300)]

    # calibration counts near 255, then clamp low from a high stored count
    steps += [convert(count, cal=True) for count in (254, 255, 256)]
    steps += [convert(257, cal=True), convert(100), convert(253), convert(254), convert(258)]

    # counts near 511, with the design value and with a high stored count
    steps += [idle_reset()]
    steps += [convert(61), convert(60), convert(316), convert(317)]
    steps += [convert(count) for count in (509, 510, 511)]
    steps += [convert(509, cal=True), convert(510), convert(511)]
    steps += [convert(510, cal=True), convert(509), convert(511)]
    steps += [convert(511, cal=True), convert(510), convert(511)]

    # start while busy, with cal inverted, in every busy phase
    steps += [convert(80, cal=True)]
    for cal in (False, True):
        steps += [
            convert(100, cal, "start", "clear", 0),
            convert(100, cal, "start", "clear", CLEAR_CLOCKS - 1),
            convert(100, cal, "start", "integrate", 0),
            convert(100, cal, "start", "integrate", model.INTEGRATE_CLOCKS - 1),
            convert(100, cal, "start", "deintegrate", 0),
            convert(100, cal, "start", "deintegrate", 99),
            convert(100, cal, "start", "done", 0),
            convert(80, cal=True),
        ]

    # cal changed after start
    for cal in (False, True):
        steps += [
            convert(90, cal, "cal", "clear", 0),
            convert(90, cal, "cal", "integrate", 5),
            convert(90, cal, "cal", "deintegrate", 89),
            convert(90, cal, "cal", "done", 0),
            convert(80, cal=True),
        ]

    # reset in every phase, from a stored count other than the design value
    steps += [convert(80, cal=True), convert(120), idle_reset(), convert(100)]
    for phase, offset in (("clear", 0), ("clear", 7), ("integrate", 0), ("integrate", 31),
                          ("deintegrate", 0), ("deintegrate", 149), ("done", 0)):
        for cal in (False, True):
            steps += [convert(80, cal=True), convert(150, cal, "reset", phase, offset), convert(100)]
    return steps


# expected outputs

def event_clock(step):
    if step.phase == "idle":
        return step.offset
    first = {
        "clear": 0,
        "integrate": CLEAR_CLOCKS,
        "deintegrate": DEINTEGRATE_CLOCK,
        "done": DEINTEGRATE_CLOCK + min(step.count, model.FULL_COUNT),
    }[step.phase]
    return first + step.offset


def predict(steps):
    """Expected code, valid and overflow after each step, carrying the stored count across steps.

    The bench starts from a power-up reset, so the stored count starts at its design value.
    """
    stored = model.DESIGN_STORED
    code, valid, overflow = 0, 0, False
    vectors = []
    for step in steps:
        if step.event == "reset":
            stored = model.DESIGN_STORED
            code, valid, overflow = 0, 0, False
        elif step.operation == "convert":
            code, overflow, stored = model.output(step.count, stored, step.cal)
            valid = 1
        finish = DEINTEGRATE_CLOCK + min(step.count, model.FULL_COUNT) if step.operation == "convert" else 0
        at = event_clock(step)
        if step.operation == "convert" and at > finish:
            raise LogicError(f"{step}: event after the done clock")
        vectors.append(Vector(step.operation, step.count, int(step.cal), step.event, at, finish,
                              int(code), valid, int(overflow)))
    return vectors


def write_vectors(path, vectors):
    with open(path, "w") as handle:
        handle.write("# " + " ".join(Vector._fields) + "\n")
        for vector in vectors:
            handle.write(" ".join(str(value) for value in vector) + "\n")
    return len(vectors)


# logs

def bench_failures(text, vectors):
    """Failures from the bench's log, which must end with its summary over every vector."""
    lines = [line.strip() for line in text.splitlines()]
    listed = sum(1 for line in lines if line.startswith("fail: "))
    summaries = []
    for line in lines:
        if line.startswith("%Error") or line.startswith("%Warning"):
            raise LogicError(f"simulator message: {line}")
        if line.startswith("bench:"):
            match = BENCH_SUMMARY.fullmatch(line)
            if not match:
                raise LogicError(f"bench stopped: {line}")
            summaries.append(match)
    if len(summaries) != 1:
        raise LogicError(f"{len(summaries)} summary lines in the bench log, expected 1")
    ran, checks, failures = (int(value) for value in summaries[0].groups())
    if ran != vectors:
        raise LogicError(f"bench ran {ran} of {vectors} vectors")
    if checks == 0:
        raise LogicError("bench made no checks")
    if failures != listed:
        raise LogicError(f"bench summary gives {failures} failures, the log lists {listed}")
    return failures


def reset_unknowns(text):
    """Unknown output bits from the reset test's log."""
    lines = [line.strip() for line in text.splitlines()]
    listed = sum(1 for line in lines if line.startswith("unknown: "))
    summaries = [RESET_SUMMARY.fullmatch(line) for line in lines if line.startswith("reset test:")]
    if len(summaries) != 1 or summaries[0] is None:
        raise LogicError("no single summary line in the reset test log")
    samples, unknowns = (int(value) for value in summaries[0].groups())
    if samples == 0:
        raise LogicError("reset test took no samples")
    if unknowns != listed:
        raise LogicError(f"reset test summary gives {unknowns} unknown bits, the log lists {listed}")
    return unknowns


# tools

def sources(root):
    cells = sorted(glob.glob(os.path.join(root, "logic", "cells", "*.sv")))
    return [os.path.join(root, "logic", "control.sv")] + cells


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} is not on PATH")
    return path


def run(command, folder, log_name):
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise LogicError(f"{os.path.basename(command[0])} exited with {result.returncode}, see {log_path}")
    return text


def run_bench(root, folder):
    folder = os.path.abspath(folder)
    vectors = write_vectors(os.path.join(folder, VECTORS), predict(plan()))
    work = os.path.join(folder, "verilator")
    shutil.rmtree(work, ignore_errors=True)
    bench = os.path.join(root, "logic", "bench", "control_bench.sv")
    run([tool("verilator"), "--binary", "--timing", "--timescale", "1ns/100ps", "-j", str(JOBS),
         "--top-module", "control_bench", "-Mdir", work, "-o", "control_bench", bench] + sources(root),
        folder, "bench_build.log")
    binary = os.path.join(work, "control_bench")
    if not os.path.isfile(binary):
        raise LogicError("verilator built no bench")
    text = run([binary, f"+vectors={VECTORS}"], folder, "bench.log")
    return bench_failures(text, vectors)


def run_reset_test(root, folder):
    folder = os.path.abspath(folder)
    test = os.path.join(root, "logic", "bench", "reset_test.sv")
    run([tool("iverilog"), "-g2012", "-o", "reset_test.vvp", "-s", "reset_test", test] + sources(root),
        folder, "reset_build.log")
    text = run([tool("vvp"), "-n", "reset_test.vvp"], folder, "reset_test.log")
    return reset_unknowns(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", help="run folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or arguments.out
    if not folder:
        raise LogicError("no run folder: SIGNOFF_DIR is not set and no --out was given")
    os.makedirs(folder, exist_ok=True)
    print(f"failures = {run_bench(ROOT, folder)}")
    print(f"reset_unknowns = {run_reset_test(ROOT, folder)}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
