import dataclasses

import numpy as np

CLOCK_SECONDS = 50e-9
INTEGRATE_CLOCKS = 32
INTEGRATION_SECONDS = INTEGRATE_CLOCKS * CLOCK_SECONDS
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


def integrate(kelvin, parameters, ota_offset=None, steps=64):
    """Charge on the capacitor after 32 clocks.

    The ota holds the junction at vcm + offset + (reset level - out) / A(out), so the pair's current falls
    as the output ramps down. The headroom term is a loss in proportion to the charge.
    """
    kelvin = np.asarray(kelvin, dtype=float)
    offset = parameters.ota_offset if ota_offset is None else ota_offset
    reset_level = VCM + offset
    step = INTEGRATION_SECONDS / steps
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


def raw_count(kelvin, parameters=IDEAL, rng=None, **column):
    """Raw count N of a conversion at a detector temperature rise in kelvin."""
    charge = integrate(kelvin, parameters, ota_offset=column.get("ota_offset"))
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

def calibrated(count, stored):
    """Code clamp(N - S + 4, 0, 255) and whether it was clamped."""
    value = np.asarray(count) - np.asarray(stored) + CODE_OFFSET
    code = np.clip(value, 0, CODE_MAX)
    return code, (value < 0) | (value > CODE_MAX)


def output(count, stored, calibrating):
    """Code, overflow and the stored count after a conversion ends with raw count N.

    A calibration outputs its raw count, limited to 255, and stores it. A count of 511 is a conversion
    that never tripped and is marked as overflow either way.
    """
    count, stored = int(count), int(stored)
    full = count >= FULL_COUNT
    if calibrating:
        return min(count, CODE_MAX), bool(full or count > CODE_MAX), count
    code, clamped = calibrated(count, stored)
    return int(code), bool(full or clamped), stored
