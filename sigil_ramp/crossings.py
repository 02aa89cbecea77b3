import argparse
import csv
import datetime
import os
import subprocess

from . import waveform

BLOCK_BENCHES = ["mirror", "headroom", "ota_loop", "startup", "offset"]
TEMPERATURES = [-40, 27, 125]
# the pedestal may drift at most this much against temperature
DRIFT_LIMIT = 0.05


def simulate(arguments, folder):
    """Values and table of one signoff sim run; a missed row is recorded, a run with no table fails."""
    result = subprocess.run(["signoff", "sim", *arguments, "--out", folder], capture_output=True, text=True)
    with open(os.path.join(folder + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    values = os.path.join(folder, "spec", "values.csv")
    table = os.path.join(folder, "spec", "table.md")
    for path in (values, table):
        if not os.path.exists(path):
            raise waveform.WaveformError(f"{path}: missing (signoff sim exited {result.returncode}, see {folder}.log)")
    with open(values) as handle:
        rows = list(csv.DictReader(handle))
    with open(table) as handle:
        return rows, handle.read().strip()


def drift(pedestal):
    """Largest slope of the pedestal between neighbouring temperatures, LSB per kelvin."""
    points = sorted(pedestal.items())
    if len(points) < 2:
        raise waveform.WaveformError("the pedestal needs two temperatures")
    return max(abs((high[1] - low[1]) / (high[0] - low[0])) for low, high in zip(points, points[1:]))


def temperature_of(where):
    for word in where.split():
        if word.startswith("temp="):
            return float(word[5:])
    raise waveform.WaveformError(f"no temperature in '{where}'")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("-j", "--jobs", default="4")
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)

    blocks, blocks_table = simulate(["bench/crossing/crossings.toml", *BLOCK_BENCHES, "-j", arguments.jobs],
                                    os.path.join(arguments.out, "blocks"))
    temperatures = "temp=" + ",".join(str(t) for t in TEMPERATURES)
    column, _ = simulate(["signoff/column.toml", "column", "--corner", "tt", "--at", temperatures, "-j", arguments.jobs],
                         os.path.join(arguments.out, "pedestal"))

    lines = [f"Run of {datetime.date.today().isoformat()}: ota, integrator, mirror and bias extracted from their layout, the comparator as schematic.", "",
             blocks_table, "", "| Row | Where | Value | Unit |", "|---|---|---|---|"]
    # a row's value is listed once a place, however often the bench printed it
    lines += list(dict.fromkeys(f"| {row['row']} | {row['where']} | {row['value']} | {row['unit']} |" for row in blocks))
    pedestal = {temperature_of(row["where"]): float(row["value"]) for row in column if row["row"] == "pedestal"}
    lines += ["", "| Temperature | Pedestal (LSB) |", "|---|---|"]
    lines += [f"| {temperature:g} C | {value:g} |" for temperature, value in sorted(pedestal.items())]
    slope = drift(pedestal)
    verdict = "met" if slope <= DRIFT_LIMIT else "missed"
    lines += ["", f"Pedestal drift: {slope:.3g} LSB/K, {verdict} against {DRIFT_LIMIT} LSB/K."]
    table = os.path.join(arguments.out, "crossings.md")
    with open(table, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    waveform.main_guard(main)
