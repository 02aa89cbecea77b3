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
MODES = (0b00, 0b01, 0b10, 0b11)
JOBS = 2
# sweeps within each mode's span
SWEEP_KELVINS = {
    0b00: np.linspace(0, 4, 9),
    0b01: np.linspace(0, 2, 9),
    0b10: np.linspace(0, 7, 8),
    0b11: np.linspace(0, 4, 5),
}

VECTORS = "vectors.txt"
BENCH_SUMMARY = re.compile(r"bench: (\d+) vectors, (\d+) checks, (\d+) failures")
RESET_SUMMARY = re.compile(r"reset test: (\d+) samples, (\d+) unknown output bits")

Step = collections.namedtuple("Step", "operation count cal mode event phase offset event_mode")
Vector = collections.namedtuple(
    "Vector", "operation count cal mode event event_mode at ramp finish code valid overflow stale")


class LogicError(Exception):
    pass


def deintegrate_clock(mode=model.DEFAULT_MODE):
    """The first de-integration clock, counted in rising edges from the one that samples start."""
    return CLEAR_CLOCKS + model.integrate_clocks(mode)


DEINTEGRATE_CLOCK = deintegrate_clock()


# stimulus

def convert(count, cal=False, event="none", phase="clear", offset=0, mode=model.DEFAULT_MODE, event_mode=None):
    """A conversion in a mode. A start or mode event drives event_mode onto the mode input from its clock on."""
    event_mode = mode if event_mode is None else event_mode
    return Step("convert", int(count), bool(cal), mode, event, phase, offset, event_mode)


def idle_reset(clocks=2, mode=model.DEFAULT_MODE):
    return Step("idle", 0, False, mode, "reset", "idle", clocks, mode)


def sweep_counts(mode=model.DEFAULT_MODE):
    return [int(count) for count in model.raw_count(SWEEP_KELVINS[mode], mode=mode)]


def busy_phases(mode, deintegrate_offset):
    """One clock at each end of every busy phase, and the done clock."""
    clocks = model.integrate_clocks(mode)
    return [("clear", 0), ("clear", CLEAR_CLOCKS - 1), ("integrate", 0), ("integrate", clocks - 1),
            ("deintegrate", 0), ("deintegrate", deintegrate_offset), ("done", 0)]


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

    # start while busy, with cal inverted, in every busy phase; in the 64-clock mode the busy start
    # also drives the 16-clock mode
    for mode, later in ((0b00, 0b00), (0b01, 0b10)):
        steps += [convert(80, cal=True, mode=mode)]
        for cal in (False, True):
            for phase, offset in busy_phases(mode, 99):
                steps += [convert(100, cal, "start", phase, offset, mode, later)]
            steps += [convert(80, cal=True, mode=mode)]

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

    # power-up stored span is the 32-clock mode's
    steps += [idle_reset()] + [convert(150, mode=mode) for mode in MODES]

    # every mode calibrated at 0 K and swept over its span, ends of the count included
    for mode in MODES:
        counts = sweep_counts(mode)
        steps += [convert(counts[0], cal=True, mode=mode)]
        steps += [convert(count, mode=mode) for count in [1] + counts + [511]]

    # calibrated in each mode, then converted in every mode, the stored mode last
    for calibration in MODES:
        steps += [convert(61, cal=True, mode=calibration)]
        steps += [convert(150, mode=mode) for mode in MODES + (calibration,)]

    # mode changes between conversions, with the input moved while idle
    steps += [convert(61, cal=True, mode=0b10), idle_reset(mode=0b01)]
    for mode in (0b01, 0b10, 0b01, 0b11, 0b00, 0b10, 0b10, 0b11):
        steps += [convert(140, mode=mode)]
    steps += [convert(61, cal=True, mode=0b01), convert(61, cal=True, mode=0b11), convert(140, mode=0b01)]

    # mode moved while busy, which must wait for the next start
    for mode, later in ((0b00, 0b01), (0b01, 0b10), (0b10, 0b01), (0b11, 0b10)):
        steps += [convert(61, cal=True, mode=mode)]
        for phase, offset in busy_phases(mode, 139):
            steps += [convert(140, False, "mode", phase, offset, mode, later)]
            steps += [convert(140, True, "mode", phase, offset, mode, later), convert(140, mode=mode)]

    # reset in every phase of each mode; each calibration ahead of it is in a mode chosen so that a span
    # left stored through the reset would change the next mode_stale
    for mode in MODES:
        calibration = mode if model.integrate_clocks(mode) != model.INTEGRATE_CLOCKS else 0b01
        for phase, offset in busy_phases(mode, 149):
            for cal in (False, True):
                steps += [convert(80, cal=True, mode=calibration), convert(150, cal, "reset", phase, offset, mode),
                          convert(100, mode=mode)]
        steps += [convert(80, cal=True, mode=calibration), idle_reset(mode=mode), convert(100, mode=mode)]
    return steps


# expected outputs

def event_clock(step):
    """Clock of a step's event, checked to fall inside its phase."""
    if step.phase == "idle":
        return step.offset
    ramp = deintegrate_clock(step.mode)
    finish = ramp + min(step.count, model.FULL_COUNT)
    first, end = {
        "clear": (0, CLEAR_CLOCKS),
        "integrate": (CLEAR_CLOCKS, ramp),
        "deintegrate": (ramp, finish),
        "done": (finish, finish + 1),
    }[step.phase]
    if not 0 <= step.offset < end - first:
        raise LogicError(f"{step}: event outside its phase")
    return first + step.offset


def predict(steps):
    """Expected code, valid, overflow and mode_stale after each step, carrying S and its span across steps.

    The bench starts from a power-up reset, so S and its span start at their design values.
    """
    stored, stored_clocks = model.DESIGN_STORED, model.INTEGRATE_CLOCKS
    code, valid, overflow, stale = 0, 0, False, False
    vectors = []
    for step in steps:
        if step.event == "reset":
            stored, stored_clocks = model.DESIGN_STORED, model.INTEGRATE_CLOCKS
            code, valid, overflow, stale = 0, 0, False, False
        elif step.operation == "convert":
            code, overflow, stored, stored_clocks, stale = model.output(step.count, stored, step.cal, step.mode,
                                                                        stored_clocks)
            valid = 1
        ramp, finish = 0, 0
        if step.operation == "convert":
            ramp = deintegrate_clock(step.mode)
            finish = ramp + min(step.count, model.FULL_COUNT)
        vectors.append(Vector(step.operation, step.count, int(step.cal), step.mode, step.event, step.event_mode,
                              event_clock(step), ramp, finish, int(code), valid, int(overflow), int(stale)))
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
