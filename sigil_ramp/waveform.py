import math
import os
import re
import sys

import numpy as np


class WaveformError(Exception):
    pass


def read(path, columns=None, min_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise WaveformError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: truncated (no final newline)")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: unparsed line") from None
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")
    table = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(table[names[0]]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    for name in columns or []:
        if name not in table:
            raise WaveformError(f"{path}: no column {name} (has {' '.join(names)})")
    return table


def read_raw(path, min_points=2):
    """Read an ngspice rawfile of one real plot in binary form (ngspice's write with filetype=binary)."""
    if not os.path.exists(path):
        raise WaveformError(f"{path}: missing")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise WaveformError(f"{path}: no binary section")
    try:
        lines = data[:at].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: unreadable header") from None
    header = {}
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if key == "Variables":
            variables = lines[number + 1:]
            break
        if not colon:
            raise WaveformError(f"{path}:{number + 1}: unparsed header line")
        header[key] = value.strip()
    else:
        raise WaveformError(f"{path}: no variable list")
    if header.get("Flags") != "real":
        raise WaveformError(f"{path}: flags '{header.get('Flags')}', expected real")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: no variable or point count") from None
    if len(variables) != count:
        raise WaveformError(f"{path}: {len(variables)} variables listed, header gives {count}")
    names = []
    for index, line in enumerate(variables):
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(index):
            raise WaveformError(f"{path}: variable line '{line.strip()}' is not number {index}")
        names.append(fields[1])
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a variable is listed twice")
    if points < min_points:
        raise WaveformError(f"{path}: {points} points")
    body = data[at + len(marker):]
    if len(body) != 8 * count * points:
        raise WaveformError(f"{path}: {len(body)} bytes of data, {count} variables of {points} points need "
                            f"{8 * count * points}")
    # ngspice writes doubles in the machine's order, little-endian on the machines it runs on here
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"{path}: non-finite value")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def crossings(time, signal, level, direction):
    """Times where signal crosses level, rising (+1) or falling (-1), linearly interpolated."""
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise WaveformError(f"time {instant:g} outside the record {time[0]:g}..{time[-1]:g}")
    return float(np.interp(instant, time, signal))


def printed(output, name):
    """The number of the one line 'name = number' in ngspice output."""
    match = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    if len(match) != 1:
        raise WaveformError(f"expected one line '{name} = number', found {len(match)}")
    return float(match[0])


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return folder


def emit(name, value):
    if not math.isfinite(value):
        raise WaveformError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main_guard(function):
    try:
        function()
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
