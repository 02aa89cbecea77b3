import collections
import dataclasses

import numpy as np

CLOCK_SECONDS = 50e-9
INTEGRATE_CLOCKS = 32
INTEGRATION_SECONDS = INTEGRATE_CLOCKS * CLOCK_SECONDS
# integration clocks of each mode[1:0]; 11 is a second name of the 32-clock mode and shares its calibration
MODE_CLOCKS = {0b00: 32, 0b01: 64, 0b10: 16, 0b11: 32}
DEFAULT_MODE = 0b00
FULL_COUNT = 511
DESIGN_STORED = 65
CODE_OFFSET = 4
CODE_MAX = 255

VCM = 0.9
DETECTOR_SOURCE = 1.25
REFERENCE_SOURCE = 0.55
BOLOMETER_OHMS = 50e3
BOLOMETER_TCR = 0.03
REFERENCE_AMPS = 1e-6
# ideal transfer, code = 256 dI / 1 uA
IDEAL_LSB_AMPS = REFERENCE_AMPS / 256


@dataclasses.dataclass
class Parameters:
    """Block figures at one corner; the defaults are the design values."""

    capacitance: float = 5e-12
    ota_offset: float = 0.0
    ota_levels: tuple = (0.4, 1.0)
    ota_gain: tuple = (1e12, 1e12)
    headroom_loss: float = 0.0
    mirror_ratio: float = 0.125
    threshold: float = 0.075
    overdrive: tuple = (1e-9, 1.0)
    delay: tuple = (0.0, 0.0)
    comparator_noise: float = 0.0
    reference_amps: float = REFERENCE_AMPS


IDEAL = Parameters()


# bolometer pair

def detector_ohms(kelvin):
    return BOLOMETER_OHMS * (1 - BOLOMETER_TCR * np.asarray(kelvin, dtype=float))


def pair_amps(kelvin, junction):
    """Net current into the summing node with the junction at the given level."""
    return (DETECTOR_SOURCE - junction) / detector_ohms(kelvin) - (junction - REFERENCE_SOURCE) / BOLOMETER_OHMS


def pair_siemens(kelvin):
    return 1 / detector_ohms(kelvin) + 1 / BOLOMETER_OHMS


def ideal_code(kelvin):
    """The ideal transfer from bolometer current, 256 dI / 1 uA, junction exactly at vcm."""
    return pair_amps(kelvin, VCM) / IDEAL_LSB_AMPS


# integration

def ota_gain(parameters, level):
    return np.interp(level, parameters.ota_levels, parameters.ota_gain)


def integrate_clocks(mode):
    """Integration clocks of a mode[1:0] value."""
    if mode not in MODE_CLOCKS:
        raise ValueError(f"mode {mode!r} is not a two-bit value")
    return MODE_CLOCKS[mode]


def integrate(kelvin, parameters, ota_offset=None, steps=64, clocks=INTEGRATE_CLOCKS):
    """Charge on the capacitor after the given integration clocks.

    The ota holds the junction at vcm + offset + (reset level - out) / A(out), so the pair's current falls
    as the output ramps down. The headroom term is a loss in proportion to the charge.
    """
    kelvin = np.asarray(kelvin, dtype=float)
    offset = parameters.ota_offset if ota_offset is None else ota_offset
    reset_level = VCM + offset
    step = clocks * CLOCK_SECONDS / steps
    charge = np.zeros(np.broadcast(kelvin, offset).shape)

    def current(charge):
        out = reset_level - charge / parameters.capacitance
        junction = reset_level + (reset_level - out) / ota_gain(parameters, out)
        return pair_amps(kelvin, junction)

    for _ in range(steps):
        k1 = current(charge)
        k2 = current(charge + 0.5 * step * k1)
        k3 = current(charge + 0.5 * step * k2)
        k4 = current(charge + step * k3)
        charge = charge + step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return charge * (1 - parameters.headroom_loss)


# de-integration and decision

def comparator_delay(parameters, overdrive):
    """Delay from the falling clock edge to the decision, interpolated in log overdrive."""
    overdrive = np.maximum(np.asarray(overdrive, dtype=float), parameters.overdrive[0])
    return np.interp(np.log(overdrive), np.log(parameters.overdrive), parameters.delay)


def deintegrate(charge, parameters, ota_offset=None, threshold=None, mirror_ratio=None, rng=None):
    """Raw count of each conversion, 1 to 511.

    Decision k is taken at the falling edge (k - 1/2) clocks into de-integration and counted on the
    next rising edge, so the trip is counted one clock late. A decision slower than half a clock is
    lost, and the next one counts.
    """
    offset = parameters.ota_offset if ota_offset is None else ota_offset
    threshold = parameters.threshold if threshold is None else threshold
    ratio = parameters.mirror_ratio if mirror_ratio is None else mirror_ratio
    ramp_volts = ratio * parameters.reference_amps * CLOCK_SECONDS / parameters.capacitance
    # distance from the output after integration up to the trip level, in clocks of ramp
    start = VCM + offset - np.asarray(charge) / parameters.capacitance
    distance = (VCM + threshold - start) / ramp_volts
    first = np.maximum(np.ceil(distance + 0.5), 1)
    shape = np.broadcast(first, distance).shape
    count = np.full(shape, FULL_COUNT, dtype=int)
    decided = np.zeros(shape, dtype=bool)
    for shift in (-2, -1, 0, 1, 2):
        decision = first + shift
        overdrive = (decision - 0.5 - distance) * ramp_volts
        if rng is not None and parameters.comparator_noise > 0:
            overdrive = overdrive + rng.normal(0, parameters.comparator_noise, shape)
        trips = (decision >= 1) & (overdrive > 0)
        trips &= comparator_delay(parameters, np.abs(overdrive)) < CLOCK_SECONDS / 2
        new = trips & ~decided & (decision < FULL_COUNT)
        count = np.where(new, decision.astype(int), count)
        decided |= trips
    return count


def raw_count(kelvin, parameters=IDEAL, rng=None, mode=DEFAULT_MODE, **column):
    """Raw count N of a conversion at a detector temperature rise in kelvin, integrated in the given mode."""
    charge = integrate(kelvin, parameters, ota_offset=column.get("ota_offset"), clocks=integrate_clocks(mode))
    return deintegrate(charge, parameters, rng=rng, **column)


def analog_count(kelvin, parameters=IDEAL, **column):
    """The count before quantization, for gain figures that quantization would blur."""
    offset = column.get("ota_offset", parameters.ota_offset)
    threshold = column.get("threshold", parameters.threshold)
    ratio = column.get("mirror_ratio", parameters.mirror_ratio)
    charge = integrate(kelvin, parameters, ota_offset=offset)
    ramp_charge = ratio * parameters.reference_amps * CLOCK_SECONDS
    return (charge + parameters.capacitance * (threshold - offset)) / ramp_charge + 0.5


# logic

Output = collections.namedtuple("Output", "code overflow stored stored_clocks stale")


def calibrated(count, stored):
    """Code clamp(N - S + 4, 0, 255) and whether it was clamped."""
    value = np.asarray(count) - np.asarray(stored) + CODE_OFFSET
    code = np.clip(value, 0, CODE_MAX)
    return code, (value < 0) | (value > CODE_MAX)


def output(count, stored, calibrating, mode=None, stored_clocks=INTEGRATE_CLOCKS):
    """Code, overflow and the stored count after a conversion ends with raw count N.

    A calibration outputs its raw count, limited to 255, and stores it. A count of 511 is a conversion
    that never tripped and is marked as overflow either way.

    Given the mode sampled with start, the result is an Output that also carries the integration clocks
    stored with S and mode_stale. A calibration stores its own clocks and clears mode_stale, and any other
    conversion raises mode_stale when its clocks differ from the stored ones.
    """
    count, stored = int(count), int(stored)
    full = count >= FULL_COUNT
    if calibrating:
        code, overflow, stored = min(count, CODE_MAX), bool(full or count > CODE_MAX), count
    else:
        value, clamped = calibrated(count, stored)
        code, overflow = int(value), bool(full or clamped)
    if mode is None:
        return code, overflow, stored
    clocks = integrate_clocks(mode)
    if calibrating:
        return Output(code, overflow, stored, clocks, False)
    return Output(code, overflow, stored, stored_clocks, clocks != stored_clocks)


# linearity

Linearity = collections.namedtuple("Linearity", "inl gain offset worst")


def transitions(ideal, code):
    """Code levels from the second lowest up and the ideal axis where the staircase first reaches each."""
    ideal = np.asarray(ideal, dtype=float)
    code = np.asarray(code)
    if len(ideal) != len(code) or len(ideal) < 3:
        raise ValueError("ideal and code must be equal records of at least three samples")
    if np.any(np.diff(ideal) <= 0):
        raise ValueError("the ideal axis must rise")
    levels = np.arange(code.min() + 1, code.max() + 1)
    where = [int(np.argmax(code >= level)) for level in levels]
    return levels, np.array([(ideal[index - 1] + ideal[index]) / 2 for index in where])


def transfer_inl(ideal, code, clamps=(0, CODE_MAX)):
    """INL in LSB of a code staircase against an ideal code axis, by its end-point line.

    Each transition k lies where the line crosses k - 1/2. A sample held at a clamp or at either end of the
    staircase counts by its distance from the line wherever the line leaves that code's bin, so a clipped span
    end reads as INL. A record whose transitions all fall on one sample, or that has fewer than two, reads
    its whole ideal span.
    """
    ideal = np.asarray(ideal, dtype=float)
    code = np.asarray(code)
    levels, crossing = transitions(ideal, code)
    if len(levels) < 2 or crossing[-1] <= crossing[0]:
        return Linearity(float(ideal[-1] - ideal[0]), 0.0, float(code[0]), float(ideal[-1] - ideal[0]))
    gain = (levels[-1] - levels[0]) / (crossing[-1] - crossing[0])
    offset = levels[0] - 0.5 - gain * crossing[0]
    error = (levels - 0.5) - (gain * crossing + offset)
    line = gain * ideal + offset
    held = np.isin(code, clamps) | (code == code.min()) | (code == code.max())
    held &= np.abs(line - code) > 0.5
    if held.any():
        error = np.concatenate((error, code[held] - line[held]))
    worst = error[np.argmax(np.abs(error))]
    return Linearity(float(abs(worst)), float(gain), float(offset), float(worst))


def calibrated_transfer(kelvin, parameters):
    """Calibrated codes over a temperature record, after a calibration conversion at 0 K."""
    stored = raw_count(0.0, parameters)
    return calibrated(raw_count(kelvin, parameters), stored)[0]


def inl(kelvin, parameters):
    """INL of the calibrated code over a temperature record, against 256 dI / 1 uA."""
    return transfer_inl(ideal_code(kelvin) + CODE_OFFSET, calibrated_transfer(kelvin, parameters))


# agreement with the transistors

def step(parameters, low_kelvin, high_kelvin):
    """Code step between two conversions after reset, as the transistor bench takes them."""
    low, high = (int(calibrated(raw_count(kelvin, parameters), DESIGN_STORED)[0]) for kelvin in (low_kelvin, high_kelvin))
    return high - low


def agreement(model_step, low_code, high_code):
    """Model against transistors on the step from the low conversion to the high one, in LSB."""
    return abs(model_step - (high_code - low_code))


# fixed pattern over columns

SLOPE_LSB_PER_K = 256 * 7e-6 * BOLOMETER_TCR / REFERENCE_AMPS


def draw_columns(parameters, ratio_samples, offset_samples, threshold_samples, columns, seed):
    """Gain, uncalibrated 0 K count, residual after calibration and clipping of many model columns.

    Each column draws its mirror ratio, ota offset and comparator threshold from normal distributions with
    the spread of the blocks' mismatch samples, and its comparator noise at every decision.
    """
    for name, samples in (("ratio", ratio_samples), ("offset", offset_samples), ("threshold", threshold_samples)):
        if len(samples) < 10:
            raise ValueError(f"{name}: {len(samples)} mismatch samples, at least 10 needed")
    rng = np.random.default_rng(seed)
    ratio_sigma = np.std(ratio_samples, ddof=1) / np.mean(ratio_samples)
    column = {
        "mirror_ratio": parameters.mirror_ratio * (1 + ratio_sigma * rng.standard_normal(columns)),
        "ota_offset": parameters.ota_offset + np.std(offset_samples, ddof=1) * rng.standard_normal(columns),
        "threshold": parameters.threshold + np.std(threshold_samples, ddof=1) * rng.standard_normal(columns),
    }

    low, high = (analog_count(kelvin, parameters, **column) for kelvin in (0.5, 3.5))
    gain = (high - low) / (ideal_code(3.5) - ideal_code(0.5))

    uncalibrated = raw_count(0.0, parameters, rng=rng, **column)
    stored = raw_count(0.0, parameters, rng=rng, **column)
    residual = calibrated(raw_count(0.0, parameters, rng=rng, **column), stored)[0] - CODE_OFFSET
    clipped = calibrated(raw_count(4.0, parameters, rng=rng, **column), stored)[1] | (stored <= 1)
    return {"gain": gain, "uncalibrated": uncalibrated, "residual": residual, "clipped": clipped}


def fixed_pattern(parameters, ratio_samples, offset_samples, threshold_samples, columns, seed):
    """Gain and offset spread of many model columns drawn from the blocks' mismatch samples."""
    drawn = draw_columns(parameters, ratio_samples, offset_samples, threshold_samples, columns, seed)
    gain, uncalibrated, residual = drawn["gain"], drawn["uncalibrated"], drawn["residual"]
    return {
        "fpn_columns": float(columns),
        "fpn_gain_sigma_pct": 100 * float(np.std(gain, ddof=1) / np.mean(gain)),
        "fpn_offset_sigma_lsb": float(np.std(uncalibrated, ddof=1)),
        "fpn_offset_sigma_k": float(np.std(uncalibrated, ddof=1)) / SLOPE_LSB_PER_K,
        "fpn_residual_sigma_lsb": float(np.std(residual, ddof=1)),
        "fpn_residual_max_lsb": float(np.max(np.abs(residual))),
        "fpn_clipped_columns": float(np.sum(drawn["clipped"])),
    }
