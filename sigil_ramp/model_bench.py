import argparse
import dataclasses
import json
import os

import numpy as np

from . import headroom, model, readout, waveform
from .runs import Runner, read_deck, run_side_by_side
from .waveform import printed

MISMATCH_SEEDS = tuple(range(101, 131))
FPN_COLUMNS = 1000
FPN_SEED = 11
STEP_KELVIN = 1e-3
HEADROOM_KELVIN = 4.88
HEADROOM_COLUMNS = ["time", "v(out)", "v(sum)", "v(integrate)", "v(reset)", "ipair", "cbench"]


# ota, capacitor and headroom term

def front_end(output, table):
    """OTA gain curve, capacitance, OTA offset and charge loss from the headroom deck's output and record."""
    curve = headroom.gain_curve(output)
    record = headroom.integration(table)
    # junction level from the pair's current, which the bench writes at the bench's own resistors
    detector = 50e3 * (1 - 0.03 * HEADROOM_KELVIN)
    conductance = 1 / detector + 1 / 50e3
    junction = (model.DETECTOR_SOURCE / detector + model.REFERENCE_SOURCE / 50e3 - record.current) / conductance
    offset = junction - model.VCM
    measured_loss = 1 - record.stored / abs(record.reference)
    return {
        "ota_levels": tuple(level / 1000 for level in curve),
        "ota_gain": tuple(10 ** (gain / 20) for gain in curve.values()),
        "capacitance": record.capacitance,
        "ota_offset": offset,
        "measured_loss": measured_loss,
    }


def headroom_term(parameters, measured_loss):
    """The part of the bench's charge error at 1.2 uA that finite gain does not explain."""
    lossless = dataclasses.replace(parameters, headroom_loss=0.0)
    charge = float(model.integrate(HEADROOM_KELVIN, lossless))
    reference = model.INTEGRATION_SECONDS * float(model.pair_amps(HEADROOM_KELVIN, model.VCM + parameters.ota_offset))
    gain_loss = 1 - charge / reference
    return measured_loss - gain_loss


# mirror, comparator

def comparator(output, folder):
    """Trip level and delay against overdrive of the comparator.

    Near balance the latch's decision depends on its history, so the trip level is the lowest input at which
    the comparator first trips under the column's own ramp, from eight starting levels an eighth of a ramp
    clock apart. The delays of those trips give the delay against overdrive.
    """
    static = printed(output, "trip_mv") / 1000
    if abs(static) > TRIP_RANGE_VOLTS - 1e-3:
        raise waveform.WaveformError(f"no comparator trip level within {TRIP_RANGE_VOLTS} V of vcm "
                                     f"(bisection ended at {1000 * static:.1f} mV)")
    trips = []
    for start in RAMP_STARTS:
        table = waveform.read(os.path.join(folder, f"ramp_{start}.dat"),
                              ["time", "v(decision)", "v(clock)", "v(level)", "v(vcm)"])
        trips.append(ramp_trip(table))
    return trip_table(trips)


# as set in bench/model/comparator.sp
TRIP_RANGE_VOLTS = 0.4
RAMP_STARTS = ("0", "0.15625m", "0.3125m", "0.46875m", "0.625m", "0.78125m", "0.9375m", "1.09375m")


def ramp_trip(table):
    """Input above vcm at the first decision that trips, and that decision's delay from its falling edge."""
    time = table["time"]
    high = table["v(clock)"].max()
    falling = waveform.crossings(time, table["v(clock)"], high / 2, -1)
    rising = waveform.crossings(time, table["v(clock)"], high / 2, +1)
    # the latch starts in either state, so the first decision, 20 mV under the trip level, must clear it
    settled = rising[rising > falling[0]][0]
    if waveform.at(time, table["v(decision)"], settled) > high / 2:
        raise waveform.WaveformError("the first decision under the ramp is high")
    rises = waveform.crossings(time, table["v(decision)"], high / 2, +1)
    rises = rises[rises > settled]
    if len(rises) == 0:
        raise waveform.WaveformError("the comparator never trips under the ramp")
    edge = falling[falling < rises[0]][-1]
    following = rising[rising > edge]
    if len(following) and rises[0] > following[0]:
        raise waveform.WaveformError("a decision under the ramp came after its sampling edge")
    level = waveform.at(time, table["v(level)"], edge) - waveform.at(time, table["v(vcm)"], edge)
    return level, rises[0] - edge


def trip_table(trips):
    """Trip level as the lowest tripping input, and delay against the overdrive above it, in rising order."""
    levels = np.array([level for level, _ in trips])
    delays = np.array([delay for _, delay in trips])
    trip = float(levels.min())
    overdrive = np.maximum(levels - trip, 1e-6)
    order = np.argsort(overdrive, kind="stable")
    return trip, tuple(overdrive[order]), tuple(delays[order])


# nominal parameters

def nominal_runs(runner):
    """The block runs behind every parameter of raw_count without noise: front end, comparator and mirror."""
    return [
        runner.prepare("headroom", read_deck("bench/headroom.sp")),
        runner.prepare("comparator", read_deck("bench/model/comparator.sp")),
        runner.prepare("mirror", read_deck("bench/mirror.sp")),
    ]


def nominal_parameters(outputs, runner, comparator_noise=0.0):
    figures = front_end(outputs["headroom"], waveform.read(runner.path("headroom", "headroom.dat"), HEADROOM_COLUMNS))
    measured_loss = figures.pop("measured_loss")
    trip, overdrive, delay = comparator(outputs["comparator"], os.path.join(runner.folder, "comparator"))
    parameters = model.Parameters(mirror_ratio=printed(outputs["mirror"], "ratio"), threshold=trip,
                                  overdrive=overdrive, delay=delay, comparator_noise=comparator_noise, **figures)
    parameters.headroom_loss = headroom_term(parameters, measured_loss)
    return parameters


def emit_nominal(parameters):
    """Block figures and the 0 K raw count that the nominal parameters give."""
    waveform.emit("capacitance_pf", 1e12 * parameters.capacitance)
    waveform.emit("ota_offset_mv", 1000 * parameters.ota_offset)
    curve = {round(1000 * level): 20 * np.log10(gain) for level, gain in zip(parameters.ota_levels, parameters.ota_gain)}
    waveform.emit("ota_gain_db_min", headroom.least_gain(curve))
    waveform.emit("headroom_term_pct", 100 * parameters.headroom_loss)
    waveform.emit("mirror_ratio", parameters.mirror_ratio)
    waveform.emit("threshold_mv", 1000 * parameters.threshold)
    waveform.emit("count_0k", float(model.raw_count(0.0, parameters)))


# mismatch of the blocks that set gain and offset, one column a seed
# Each device under mismatch carries its own model copy, so one column a run keeps memory small. The
# comparator is swept in a run of its own because the ota and integrator need gmin stepping at every point
# of a dc sweep.

FRONT_END_DECK = """mismatch of mirror ratio and ota offset
vsupply vdd 0 {vdd}
vvcm vcm 0 0.9
vdet det 0 1.25
vref ref 0 0.55
xbias vdd 0 nbias ncas pbias pcas bias
iref vdd irefsource 1u
viref irefsource iref 0
xmirror vdd 0 iref mirror_out vcm vdd ncas mirror
vmirror mirror_out 0 0.9
rdet det in 50k
rref in ref 50k
xota vdd 0 vcm sense out nbias ncas pbias pcas ota
xintegrator vdd 0 out sum in vcm sense vdd 0 integrator

.control
set num_threads=1
op
let ratio = -i(vmirror) / i(viref)
echo "ratio = $&ratio"
let vos = v(in) - v(vcm)
echo "vos = $&vos"
.endc
.end
"""

COMPARATOR_DECK = """mismatch of the comparator threshold
vsupply vdd 0 {vdd}
vvcm vcm 0 0.9
vlevel level 0 0.975
xbias vdd 0 nbias ncas pbias pcas bias
iref vdd iref 1u
xmirror vdd 0 iref mirror_out vcm 0 ncas mirror
vmirror mirror_out 0 0.9
xcomparator vdd 0 level vcm vdd decision nbias pbias iref ncas comparator

.control
set num_threads=1

* preamplifier balance against the input level, latch held in reset
* 30 to 130 mV above vcm holds the threshold at every corner with room for its mismatch (sigma near 1.6 mV);
* on the same 2 mV grid as the old 0.7 to 1.1 V sweep it reads the same balance for a third of the cost
dc vlevel 0.93 1.03 0.002
set wr_singlescale
set wr_vecnames
wrdata balance.dat v(xcomparator.preamp_plus,xcomparator.preamp_minus)
.endc
.end
"""


def mismatch(outputs, runner):
    ratio, offset, threshold = [], [], []
    for seed in MISMATCH_SEEDS:
        output = outputs[f"front_end_{seed}"]
        ratio.append(printed(output, "ratio"))
        offset.append(printed(output, "vos"))
        table = waveform.read(runner.path(f"comparator_{seed}", "balance.dat"), min_rows=50)
        threshold.append(balance_level(table) - model.VCM)
    return np.array(ratio), np.array(offset), np.array(threshold)


def balance_level(table):
    """The input level where the preamplifier's outputs balance, from a sweep."""
    level, balance = (table[name] for name in list(table)[:2])
    crossing = np.concatenate((waveform.crossings(level, balance, 0.0, -1), waveform.crossings(level, balance, 0.0, +1)))
    if len(crossing) != 1:
        raise waveform.WaveformError(f"{len(crossing)} balance points in the sweep")
    return float(crossing[0])


# transistor conversions

def conversion_codes(path):
    """Codes of the 0.5 K and 2 K conversions of a transistor record."""
    table = waveform.read(path, readout.RECORD_COLUMNS)
    results = readout.codes(table)
    if len(results) != 2:
        raise waveform.WaveformError(f"{len(results)} conversions, expected 2")
    return results[0].code, results[1].code


def load(path):
    """Parameters and mismatch samples written by an earlier run of this bench."""
    if not os.path.exists(path):
        raise waveform.WaveformError(f"{path}: missing")
    with open(path) as handle:
        try:
            saved = json.load(handle)
        except json.JSONDecodeError as error:
            raise waveform.WaveformError(f"{path}: {error}") from None
    samples = [np.array(saved.pop(name)) for name in ("mismatch_ratio", "mismatch_offset", "mismatch_threshold")]
    fields = {name: tuple(value) if isinstance(value, list) else value for name, value in saved.items()}
    return model.Parameters(**fields), samples


def record(arguments):
    """Long records on the parameters of an earlier run: fine linearity and many columns."""
    parameters, samples = load(arguments.parameters)
    kelvin = np.arange(0, 4 + 1e-9, arguments.step_mk / 1000)
    linearity = model.inl(kelvin, parameters)
    print(f"points = {len(kelvin)}")
    waveform.emit("inl_lsb", linearity.inl)
    waveform.emit("gain_error_pct", 100 * (linearity.gain - 1))
    for name, value in model.fixed_pattern(parameters, *samples, arguments.columns, FPN_SEED).items():
        waveform.emit(name, value)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--columns", type=int, default=FPN_COLUMNS)
    parser.add_argument("--step-mk", type=float, default=1000 * STEP_KELVIN)
    parser.add_argument("--parameters", help="parameters.json of an earlier run, for long records")
    arguments = parser.parse_args()
    if arguments.parameters:
        record(arguments)
        return
    runner = Runner(waveform.run_folder())
    # the noise bench's body has no title line of its own
    with open("bench/noise/comparator.sp") as handle:
        comparator_noise = "comparator noise at its threshold\n" + handle.read()

    # the transistor conversions take longest, so they start first
    runs = [runner.prepare("conversions", read_deck("bench/model/conversions.sp")), *nominal_runs(runner),
            runner.prepare("comparator_noise", comparator_noise)]
    for seed in MISMATCH_SEEDS:
        runs.append(runner.prepare(f"front_end_{seed}", FRONT_END_DECK, runner.mismatch_header(seed)))
        runs.append(runner.prepare(f"comparator_{seed}", COMPARATOR_DECK, runner.mismatch_header(seed)))
    outputs = run_side_by_side(runs)

    # block figures in a fixed order, whatever order the runs ended in
    noise = 1e-6 * printed(outputs["comparator_noise"], "comparator_noise_uv")
    parameters = nominal_parameters(outputs, runner, noise)
    ratio, offset, threshold = mismatch(outputs, runner)
    with open(os.path.join(runner.folder, "parameters.json"), "w") as handle:
        saved = {**dataclasses.asdict(parameters), "mismatch_ratio": ratio.tolist(),
                 "mismatch_offset": offset.tolist(), "mismatch_threshold": threshold.tolist()}
        json.dump(saved, handle, indent=1)

    kelvin = np.arange(0, 4 + 1e-9, arguments.step_mk / 1000)
    linearity = model.inl(kelvin, parameters)
    fpn = model.fixed_pattern(parameters, ratio, offset, threshold, arguments.columns, FPN_SEED)
    model_step = model.step(parameters, 0.5, 2.0)
    code_0p5k, code_2k = conversion_codes(runner.path("conversions", "conversions.dat"))

    print("note: parameters from block runs at this corner, transistor conversions at 0.5 and 2 K in the same run")
    emit_nominal(parameters)
    waveform.emit("comparator_noise_uv", 1e6 * parameters.comparator_noise)
    waveform.emit("gain_error_pct", 100 * (linearity.gain - 1))
    waveform.emit("inl_lsb", linearity.inl)
    waveform.emit("model_step_2k", model_step)
    waveform.emit("transistor_step_2k", code_2k - code_0p5k)
    waveform.emit("agreement_lsb", model.agreement(model_step, code_0p5k, code_2k))
    for name, value in fpn.items():
        waveform.emit(name, value)


if __name__ == "__main__":
    waveform.main_guard(main)
