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


def run_deck(name, body, parameters, output=None):
    """Write a deck from the kit header, the cells and a body, run ngspice, return its output."""
    folder = waveform.run_folder()
    if output and os.path.exists(os.path.join(folder, output)):
        os.remove(os.path.join(folder, output))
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
    if output:
        if not os.path.exists(os.path.join(folder, output)):
            raise waveform.WaveformError(f"{name} wrote no {output}")
        os.replace(os.path.join(folder, output), os.path.join(folder, f"{name}.dat"))
    return result.stdout


# as swept in bench/noise/frontend.sp
START_HZ = 1.0
STOP_HZ = 1e9


def spectrum(path, columns):
    table = waveform.read(path, ["frequency"] + columns, min_rows=20)
    frequency = table["frequency"]
    if frequency[0] > START_HZ * (1 + 1e-9):
        raise waveform.WaveformError(f"{path}: the sweep starts at {frequency[0]:g} Hz, not {START_HZ:g} Hz")
    if frequency[-1] < STOP_HZ * (1 - 1e-9):
        raise waveform.WaveformError(f"{path}: the sweep stops at {frequency[-1]:g} Hz, not {STOP_HZ:g} Hz")
    return frequency, table


def phase(state, columns):
    parameters = {"state_integrate": int(state == "integrate"), "state_deintegrate": int(state == "deintegrate")}
    run_deck(state, "bench/noise/frontend.sp", parameters, "frontend.dat")
    return spectrum(os.path.join(waveform.run_folder(), f"{state}.dat"), columns)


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


def window_terms(frequency, table, clocks):
    """Bolometer and front-end terms of a mode, integrated over its window and read at its slope."""
    seconds = clocks * CLOCK_SECONDS
    integration_mk = coulombs_to_mk(charge_rms(frequency, table["input"], seconds), clocks)
    bolometer_mk = coulombs_to_mk(charge_rms(frequency, table["bolometers"], seconds), clocks)
    return {"bolometer_mk": bolometer_mk, "ota_and_switches_mk": without(integration_mk, bolometer_mk)}


def mode_noise(window, fixed, clocks):
    """Noise of a mode from its window terms and the 32-clock terms that are fixed in LSB."""
    scaled = {name: value * INTEGRATE_CLOCKS / clocks for name, value in fixed.items()}
    return quadrature({**window, **scaled})


def main():
    kelvin = die_kelvin()

    frequency, table = phase("integrate", ["input", "bolometers"])
    window = {clocks: window_terms(frequency, table, clocks) for clocks in MODE_CLOCKS}

    frequency, table = phase("deintegrate", ["mirror"])
    mirror = {corner: coulombs_to_mk(charge_rms(frequency, table["mirror"], clocks * CLOCK_SECONDS))
              for corner, clocks in DEINTEGRATION_CLOCKS.items()}

    # the latch decides on the preamplifier's output, whose pole limits the ota noise that reaches it
    frequency, table = phase("hold", ["output", "preamp"])
    sampling_mk = volts_to_mk(rms(frequency, table["output"] * table["preamp"]))

    output = run_deck("comparator", "bench/noise/comparator.sp", {})
    comparator_uv = printed(output, "comparator_noise_uv")
    threshold_uv = printed(output, "threshold_noise_uv")
    # the preamplifier's noise holds its reference input's, so the threshold is taken out once
    comparator_mk = without(volts_to_mk(1e-6 * comparator_uv), volts_to_mk(1e-6 * threshold_uv))
    threshold_mk = volts_to_mk(1e-6 * threshold_uv)
    latch_mk = volts_to_mk(1e-6 * printed(output, "latch_noise_uv"))

    fixed = {
        "sampling_mk": sampling_mk,
        "comparator_mk": comparator_mk,
        "threshold_mk": threshold_mk,
        "mirror_mk": worst_term(mirror),
        "reset_ktc_mk": ktc_mk(kelvin),
    }
    terms = {**window[INTEGRATE_CLOCKS], **fixed}
    noise = {clocks: mode_noise(window[clocks], fixed, clocks) for clocks in MODE_CLOCKS}
    print("note: noise_mk is an estimate from .noise at the operating point of each phase, not a periodic noise analysis")
    print("note: the kit's res_high_po makes thermal noise only in ngspice, so the flicker noise of the threshold "
          "resistor and the preamplifier loads is missing from noise_mk")
    print(f"mirror_0k_mk = {mirror['0k']:.4g}")
    print(f"mirror_4k_mk = {mirror['4k']:.4g}")
    print(f"latch_mk = {latch_mk:.4g}")
    for name, value in terms.items():
        waveform.emit(name, value)
    waveform.emit("noise_mk", quadrature(terms))

    # the other modes
    for clocks in MODE_CLOCKS:
        if clocks != INTEGRATE_CLOCKS:
            waveform.emit(f"bolometer_{clocks}_mk", window[clocks]["bolometer_mk"])
            waveform.emit(f"ota_and_switches_{clocks}_mk", window[clocks]["ota_and_switches_mk"])
            waveform.emit(f"noise_{clocks}_mk", noise[clocks])
    waveform.emit("noise_64_over_32", noise[64] / noise[INTEGRATE_CLOCKS])


if __name__ == "__main__":
    waveform.main_guard(main)
