import collections
import math
import os
import re
import subprocess

import numpy as np

from . import model, waveform
from .waveform import printed

BOLTZMANN = 1.380649e-23
CLOCK_SECONDS = model.CLOCK_SECONDS
INTEGRATE_CLOCKS = model.INTEGRATE_CLOCKS
INTEGRATION_SECONDS = model.INTEGRATION_SECONDS
# integration clocks of the modes; the de-integration is the same in each, so the slope follows these
MODE_CLOCKS = tuple(sorted(set(model.MODE_CLOCKS.values())))
CAPACITANCE = 5e-12
LSB_COULOMB = 6.25e-15
LSB_VOLTS = LSB_COULOMB / CAPACITANCE
# d(dI)/dT at 0 K: 7 uA * 0.03 per K, the lowest slope over the span
SLOPE_AMPS_PER_K = 7e-6 * 0.03
SLOPE_LSB_PER_K = 256 * SLOPE_AMPS_PER_K / 1e-6
# de-integration clocks at 0 K and 4 K, from the ideal transfer with its 64 LSB pedestal
DEINTEGRATION_CLOCKS = {"0k": 65, "4k": 310}


def charge_window(frequency, seconds):
    """|H(f)|^2 of a current integrated into charge over T: (sin(pi f T) / (pi f))^2."""
    return (np.sin(np.pi * frequency * seconds) / (np.pi * frequency)) ** 2


def rms(frequency, density):
    """Root of the integral of density^2 over frequency (density in units/sqrt(Hz))."""
    return math.sqrt(np.trapezoid(np.asarray(density) ** 2, frequency))


# the window oscillates with period 1/T; past 20/T only its mean, 1/(2 (pi f)^2), is kept
WINDOW_PERIODS = 20


def charge_rms(frequency, density, seconds):
    """Charge in coulombs rms from a current density integrated over a window of T seconds."""
    corner = WINDOW_PERIODS / seconds
    fine = np.union1d(np.geomspace(frequency[0], corner, 4000), np.linspace(frequency[0], corner, 40000))
    fine = fine[fine <= frequency[-1]]
    log_density = np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(density, 1e-300)))
    power = np.trapezoid(np.exp(2 * log_density) * charge_window(fine, seconds), fine)
    high = frequency >= corner
    if high.sum() > 1:
        power += np.trapezoid(density[high] ** 2 / (2 * (np.pi * frequency[high]) ** 2), frequency[high])
    return math.sqrt(power)


def slope_lsb_per_k(clocks=INTEGRATE_CLOCKS):
    return SLOPE_LSB_PER_K * clocks / INTEGRATE_CLOCKS


def coulombs_to_mk(coulombs, clocks=INTEGRATE_CLOCKS):
    return 1000 * coulombs / LSB_COULOMB / slope_lsb_per_k(clocks)


def volts_to_mk(volts, clocks=INTEGRATE_CLOCKS):
    return 1000 * volts / LSB_VOLTS / slope_lsb_per_k(clocks)


def ktc_mk(kelvin):
    return volts_to_mk(math.sqrt(BOLTZMANN * kelvin / CAPACITANCE))


def quadrature(terms):
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def run_deck(name, body, parameters, outputs=()):
    """Write a deck from the kit header, the cells and a body, run ngspice, return its output.

    Each file in outputs that the deck writes is renamed NAME.FILE; a missing one is an error."""
    folder = waveform.run_folder()
    for output in outputs:
        for stale in (os.path.join(folder, output), os.path.join(folder, f"{name}.{output}")):
            if os.path.exists(stale):
                os.remove(stale)
    deck = os.path.join(folder, f"{name}.sp")
    lines = [f"noise estimate {name}", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".param {key}={value}" for key, value in parameters.items()]
    if not os.path.exists(body):
        raise waveform.WaveformError(f"{body}: missing")
    with open(body) as handle:
        lines.append(handle.read())
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE):
        raise waveform.WaveformError(f"ngspice failed on {name}: see {name}.log")
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            raise waveform.WaveformError(f"{name} wrote no {output}")
        os.replace(os.path.join(folder, output), os.path.join(folder, f"{name}.{output}"))
    return result.stdout


# as swept in bench/noise/frontend.sp
START_HZ = 1.0
STOP_HZ = 1e9


def check_sweep(path, frequency):
    if frequency[0] > START_HZ * (1 + 1e-9):
        raise waveform.WaveformError(f"{path}: the sweep starts at {frequency[0]:g} Hz, not {START_HZ:g} Hz")
    if frequency[-1] < STOP_HZ * (1 - 1e-9):
        raise waveform.WaveformError(f"{path}: the sweep stops at {frequency[-1]:g} Hz, not {STOP_HZ:g} Hz")


def same_sweep(frequency, reference):
    return len(frequency) == len(reference) and np.allclose(frequency, reference, rtol=1e-9)


def spectrum(path, columns):
    table = waveform.read(path, ["frequency"] + columns, min_rows=20)
    check_sweep(path, table["frequency"])
    return table["frequency"], table


# levels written by bench/noise/frontend.sp, each as a real and an imaginary column
LEVELS = ("sense", "sum", "out", "preamp")


def transfers(path):
    """Complex levels per volt at the OTA's series source, from a transfer record."""
    columns = [f"{level}_{part}" for level in LEVELS for part in ("re", "im")]
    frequency, table = spectrum(path, columns)
    return frequency, {level: table[f"{level}_re"] + 1j * table[f"{level}_im"] for level in LEVELS}


# instances of bench/noise/frontend.sp: the OTA and the bias block, whose noise is referred to the
# source in series with the OTA's input, and the bolometer pair
OTA_BLOCKS = ("xota", "xbias")
BOLOMETERS = ("rdet", "rref")


def device_blocks(path):
    """Noise power density at a .noise run's output summed over each top-level instance, and the
    output's gain from the run's input source, from a rawfile that holds every device's noise."""
    columns = waveform.read_raw(path, min_points=20)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in columns:
            raise waveform.WaveformError(f"{path}: no {name}")
    frequency = columns["frequency"]
    check_sweep(path, frequency)
    named = set(columns)
    blocks = {}
    for name, density in columns.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        # a generator of one device (flicker, channel, a body resistor) extends its device's name
        if any(separator in name and name.rsplit(separator, 1)[0] in named for separator in "._"):
            continue
        device = name[len("onoise") + 1:]
        block = device.split(".")[1] if "." in device else device
        blocks[block] = blocks.get(block, 0.0) + density ** 2
    if not blocks:
        raise waveform.WaveformError(f"{path}: no device's noise")
    output = columns["onoise_spectrum"]
    if not np.allclose(sum(blocks.values()), output ** 2, rtol=1e-6, atol=0):
        raise waveform.WaveformError(f"{path}: the devices' noise does not add up to the output's")
    if np.any(columns["inoise_spectrum"] <= 0):
        raise waveform.WaveformError(f"{path}: no gain from the input source")
    return frequency, blocks, output / columns["inoise_spectrum"]


def block_density(blocks, names, path):
    """Root of the summed power density of the named blocks, each of which must be present."""
    for name in names:
        if name not in blocks:
            raise waveform.WaveformError(f"{path}: no noise from {name}")
    return np.sqrt(sum(blocks[name] for name in names))


def rest_density(blocks, names):
    """Root of the summed power density of every block not named."""
    return np.sqrt(sum((power for block, power in blocks.items() if block not in names),
                       np.zeros_like(next(iter(blocks.values())))))


Phase = collections.namedtuple("Phase", "frequency levels blocks gain path")


def state_parameters(state):
    return {f"state_{name}": int(state == name) for name in ("reset", "integrate", "deintegrate")}


def mirror_spectrum():
    """Run bench/noise/frontend.sp de-integrating: the mirror's current noise into the summing node."""
    run_deck("deintegrate", "bench/noise/frontend.sp", state_parameters("deintegrate"), ["mirror.dat"])
    return spectrum(os.path.join(waveform.run_folder(), "deintegrate.mirror.dat"), ["mirror"])


def phase(state):
    """Run bench/noise/frontend.sp in reset, integrating or at a decision: its .ac levels and its devices' noise."""
    run_deck(state, "bench/noise/frontend.sp", state_parameters(state), ["transfer.dat", "devices.raw"])
    frequency, levels = transfers(os.path.join(waveform.run_folder(), f"{state}.transfer.dat"))
    path = os.path.join(waveform.run_folder(), f"{state}.devices.raw")
    noise_frequency, blocks, gain = device_blocks(path)
    if not same_sweep(noise_frequency, frequency):
        raise waveform.WaveformError(f"{state}: the .ac and .noise sweeps differ")
    return Phase(frequency, levels, blocks, gain, path)


def ota_density(state):
    """The OTA's and the bias block's noise in one phase, referred to the source in series with the OTA."""
    return block_density(state.blocks, OTA_BLOCKS, state.path) / state.gain


# the capacitances are read from the .ac levels as ratios to the integration capacitor at this
# frequency, where the loop holds the junction and the dc path across the capacitor carries nothing
REFERENCE_HZ = 1e3


def capacitance_ratios(frequency, integrate, hold):
    """Junction and sense load over the integration capacitor.

    While integrating, the capacitor's voltage (out - sum) follows the junction's level v as
    (Cj / C + 1 / (j w R C)) v, Cj being every capacitance that the junction holds; at a decision it
    follows the summing node's level as Cs / C, Cs being the sense load with the summing node."""
    if not frequency[0] <= REFERENCE_HZ <= frequency[-1]:
        raise waveform.WaveformError(f"the sweep does not hold {REFERENCE_HZ:g} Hz")
    index = int(np.argmin(np.abs(np.log(frequency / REFERENCE_HZ))))
    junction = ((integrate["out"] - integrate["sum"]) / integrate["sense"])[index].real
    sense = ((hold["out"] - hold["sum"]) / hold["sum"])[index].real
    for name, value in (("junction", junction), ("sense load", sense)):
        if not (math.isfinite(value) and value > 0):
            raise waveform.WaveformError(f"the {name} reads {value:g} of the integration capacitor")
    if sense >= junction:
        raise waveform.WaveformError(f"the sense load ({sense:.4g} C) is not less than the junction ({junction:.4g} C)")
    return junction, sense


def preamp_shape(hold):
    """The preamplifier's transfer from out at a decision, over its value at the lowest frequency."""
    gain = hold["preamp"] / hold["out"]
    return gain / gain[0]


def interpolate(frequency, values, fine):
    """A transfer or a density on a finer grid, its magnitude in log-log and its phase in log frequency."""
    values = np.asarray(values)
    if np.any(np.abs(values) == 0):
        raise waveform.WaveformError("a transfer or density is zero at some frequency")
    scale = np.log(frequency)
    magnitude = np.exp(np.interp(np.log(fine), scale, np.log(np.abs(values))))
    if not np.iscomplexobj(values):
        return magnitude
    return magnitude * np.exp(1j * np.interp(np.log(fine), scale, np.unwrap(np.angle(values))))


# points per period of the fastest phase factor, exp(j w td), on the grid that sums the three instants
POINTS_PER_PERIOD = 40
LOG_POINTS = 20000

Held = collections.namedtuple("Held", "total reset_level integration decision")


def ota_held(frequency, density, levels, ratios, clocks, deintegration_clocks):
    """The OTA's noise at the decision, in volts at the output, followed through the conversion.

    The OTA holds the junction at its own noise v: in reset, v_r, with C shorted; while integrating,
    v_i; at the decision td, the summing node at v_h. Charge at the capacitor gives

        out(td) = [v_h (1 + Cs / C)](td) - Cs / C v_i(T) + Cj / C (v_i(T) - v_r(0)) + 1 / (R C) int_0^T v_i

    with the window term and Cj / C v_i read together as the capacitor's voltage while integrating,
    out - sum. The three instants are one source, so each frequency's parts are summed with their
    phases before squaring. density holds the source's density in each phase (reset, integrate,
    hold), levels each phase's .ac levels per volt at the source; the decision level is out through the
    preamplifier's transfer (preamp_shape). Returns the rms of
    the whole and of each instant alone (reset_level, integration, decision)."""
    for name in ("reset", "integrate", "hold"):
        if name not in density or name not in levels:
            raise waveform.WaveformError(f"no {name} phase for the OTA's noise")
    junction, sense = ratios
    seconds = clocks * CLOCK_SECONDS
    decision = seconds + (deintegration_clocks - 0.5) * CLOCK_SECONDS
    step = 1 / (POINTS_PER_PERIOD * decision)
    fine = np.union1d(np.geomspace(frequency[0], frequency[-1], LOG_POINTS),
                      np.arange(frequency[0], frequency[-1], step))
    omega = 2 * np.pi * fine
    at_end = np.exp(1j * omega * seconds)
    at_decision = np.exp(1j * omega * decision)
    reset, integrate, hold = (levels[name] for name in ("reset", "integrate", "hold"))
    amplitude = {name: interpolate(frequency, density[name], fine) for name in ("reset", "integrate", "hold")}
    parts = {
        "reset_level": -amplitude["reset"] * junction * interpolate(frequency, reset["sense"], fine),
        "integration": amplitude["integrate"] * (
            interpolate(frequency, integrate["out"] - integrate["sum"], fine) * (at_end - 1)
            + (junction - sense * at_end) * interpolate(frequency, integrate["sense"], fine)),
        "decision": amplitude["hold"] * interpolate(frequency, hold["out"] * preamp_shape(hold), fine) * at_decision,
    }

    def rms_of(values):
        return math.sqrt(np.trapezoid(np.abs(values) ** 2, fine))

    return Held(rms_of(sum(parts.values())), *(rms_of(parts[name]) for name in Held._fields[1:]))


def die_kelvin():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise waveform.WaveformError("SIGNOFF_TEMP is not set")
    try:
        celsius = float(text)
    except ValueError:
        raise waveform.WaveformError(f"SIGNOFF_TEMP '{text}' is not a temperature") from None
    if not math.isfinite(celsius):
        raise waveform.WaveformError(f"SIGNOFF_TEMP '{text}' is not a temperature")
    return celsius + 273.15


def without(total_mk, part_mk):
    """The rest of a total once one of its parts is taken out in quadrature."""
    if part_mk > total_mk:
        raise waveform.WaveformError(f"a part of {part_mk:.4g} mK exceeds its total of {total_mk:.4g} mK")
    return math.sqrt(total_mk ** 2 - part_mk ** 2)


def worst_term(terms):
    return max(terms.values())


def mode_noise(window, fixed, clocks):
    """Noise of a mode from its window terms and the 32-clock terms that are fixed in LSB."""
    scaled = {name: value * INTEGRATE_CLOCKS / clocks for name, value in fixed.items()}
    return quadrature({**window, **scaled})


class FrontEnd:
    """The reset, integrate and hold phases of bench/noise/frontend.sp and what the terms take from them."""

    def __init__(self, states):
        integrate, hold = states["integrate"], states["hold"]
        self.frequency = integrate.frequency
        for name, state in states.items():
            if not same_sweep(state.frequency, self.frequency):
                raise waveform.WaveformError(f"{name}: its sweep differs from the integrate phase's")
        self.levels = {name: state.levels for name, state in states.items()}
        self.density = {name: ota_density(state) for name, state in states.items()}
        self.ratios = capacitance_ratios(self.frequency, integrate.levels, hold.levels)
        self.bolometers = block_density(integrate.blocks, BOLOMETERS, integrate.path)
        # every other device: the integrator's switches, the comparator's input, the mirror held off,
        # the vcm source
        self.others = rest_density(integrate.blocks, OTA_BLOCKS + BOLOMETERS)
        # the latch decides on the preamplifier's output, whose pole limits the noise that reaches it
        self.other_decision_mk = volts_to_mk(rms(self.frequency, rest_density(hold.blocks, OTA_BLOCKS)
                                                 * np.abs(preamp_shape(hold.levels))))

    def window(self, clocks):
        """The terms of a mode that follow its integration window, in mK at its slope, and the OTA's parts."""
        seconds = clocks * CLOCK_SECONDS
        held = ota_held(self.frequency, self.density, self.levels, self.ratios, clocks,
                        DEINTEGRATION_CLOCKS["0k"])
        terms = {
            "bolometer_mk": coulombs_to_mk(charge_rms(self.frequency, self.bolometers, seconds), clocks),
            "ota_mk": volts_to_mk(held.total, clocks),
            "other_window_mk": coulombs_to_mk(charge_rms(self.frequency, self.others, seconds), clocks),
        }
        return terms, {name: volts_to_mk(getattr(held, name), clocks) for name in Held._fields[1:]}


def main():
    kelvin = die_kelvin()

    front = FrontEnd({state: phase(state) for state in ("reset", "integrate", "hold")})
    window = {clocks: front.window(clocks) for clocks in MODE_CLOCKS}

    frequency, table = mirror_spectrum()
    mirror = {corner: coulombs_to_mk(charge_rms(frequency, table["mirror"], clocks * CLOCK_SECONDS))
              for corner, clocks in DEINTEGRATION_CLOCKS.items()}

    output = run_deck("comparator", "bench/noise/comparator.sp", {})
    comparator_uv = printed(output, "comparator_noise_uv")
    threshold_uv = printed(output, "threshold_noise_uv")
    # the preamplifier's noise holds its reference input's, so the threshold is taken out once
    comparator_mk = without(volts_to_mk(1e-6 * comparator_uv), volts_to_mk(1e-6 * threshold_uv))
    threshold_mk = volts_to_mk(1e-6 * threshold_uv)
    latch_mk = volts_to_mk(1e-6 * printed(output, "latch_noise_uv"))

    fixed = {
        "other_decision_mk": front.other_decision_mk,
        "comparator_mk": comparator_mk,
        "threshold_mk": threshold_mk,
        "mirror_mk": worst_term(mirror),
        "reset_ktc_mk": ktc_mk(kelvin),
    }
    noise = {clocks: mode_noise(window[clocks][0], fixed, clocks) for clocks in MODE_CLOCKS}
    terms, parts = window[INTEGRATE_CLOCKS]
    print("note: noise_mk is an estimate from .noise at the operating point of each phase, not a periodic noise analysis")
    print("note: the OTA's and the bias block's noise is followed through the level it leaves on the junction when "
          "reset ends, the integration and the decision, as one source; the other devices' noise is counted over "
          "the integration window and at the decision only")
    print("note: the kit's res_high_po makes thermal noise only in ngspice, so the flicker noise of the threshold "
          "resistor and the preamplifier loads is missing from noise_mk")
    print(f"junction_over_c = {front.ratios[0]:.4g}")
    print(f"sense_load_over_c = {front.ratios[1]:.4g}")
    print(f"mirror_0k_mk = {mirror['0k']:.4g}")
    print(f"mirror_4k_mk = {mirror['4k']:.4g}")
    print(f"latch_mk = {latch_mk:.4g}")
    for name, value in parts.items():
        waveform.emit(f"ota_{name}_mk", value)
    other_devices_mk = quadrature({"window": terms["other_window_mk"], "decision": front.other_decision_mk})
    contributions = {
        "bolometer_mk": terms["bolometer_mk"],
        "ota_mk": terms["ota_mk"],
        "other_devices_mk": other_devices_mk,
        **{name: value for name, value in fixed.items() if name != "other_decision_mk"},
    }
    for name, value in contributions.items():
        waveform.emit(name, value)
    waveform.emit("noise_mk", quadrature(contributions))

    # the other modes
    for clocks in MODE_CLOCKS:
        if clocks != INTEGRATE_CLOCKS:
            waveform.emit(f"bolometer_{clocks}_mk", window[clocks][0]["bolometer_mk"])
            waveform.emit(f"ota_{clocks}_mk", window[clocks][0]["ota_mk"])
            waveform.emit(f"noise_{clocks}_mk", noise[clocks])
    waveform.emit("noise_64_over_32", noise[64] / noise[INTEGRATE_CLOCKS])


if __name__ == "__main__":
    waveform.main_guard(main)
