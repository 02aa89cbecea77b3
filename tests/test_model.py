import dataclasses
import json
import math

import numpy as np
import pytest

from conftest import CASES, write_record
from sigil_ramp import model, model_bench, waveform
from test_readout import record

IDEAL_SPAN = np.linspace(0, 244, 20001)


def bowed(gain, bow, offset=3.0):
    """Staircase of a line with a parabolic bow of the given peak between its ends."""
    share = IDEAL_SPAN / IDEAL_SPAN[-1]
    return np.round(gain * IDEAL_SPAN + offset + 4 * bow * share * (1 - share)).astype(int)


@pytest.mark.parametrize("bow", [0.8, 0.4, -0.8])
def test_inl_recovers_bow_and_gain(bow):
    result = model.transfer_inl(IDEAL_SPAN, bowed(1.02, bow))
    assert result.inl == pytest.approx(abs(bow), abs=0.03)
    assert math.copysign(1, result.worst) == math.copysign(1, bow)
    assert result.gain == pytest.approx(1.02, rel=2e-4)


def test_inl_of_a_straight_staircase_is_its_resolution():
    assert model.transfer_inl(IDEAL_SPAN, bowed(0.97, 0.0)).inl < 0.02


def test_inl_counts_a_clipped_span_end():
    clipped = np.maximum(np.round(IDEAL_SPAN - 2), 0).astype(int)
    assert model.transfer_inl(IDEAL_SPAN, clipped).inl == pytest.approx(2.0, abs=0.03)
    top = np.minimum(np.round(IDEAL_SPAN + 14), model.CODE_MAX).astype(int)
    assert model.transfer_inl(IDEAL_SPAN, top).inl == pytest.approx(3.0, abs=0.03)


def test_inl_rejects_a_falling_axis():
    with pytest.raises(ValueError):
        model.transfer_inl(IDEAL_SPAN[::-1], bowed(1.0, 0.0))


def test_ideal_column_reads_the_ideal_transfer():
    kelvin = np.arange(0, 4.0001, 1e-3)
    assert model.inl(kelvin, model.IDEAL).inl < 0.05
    assert model.step(model.IDEAL, 0.5, 2.0) == 87
    assert model.step(model.IDEAL, 0.5, 3.5) == 183
    # 75 mV of threshold on 5 pF is 60 ramp clocks, and the trip is counted one clock late
    assert model.raw_count(0.0) == 61


def test_finite_gain_matches_its_closed_form():
    parameters = model.Parameters(ota_gain=(1000.0, 1000.0))
    current = float(model.pair_amps(4.88, model.VCM))
    constant = parameters.capacitance * 1000 / float(model.pair_siemens(4.88))
    expected = current * constant * (1 - math.exp(-model.INTEGRATION_SECONDS / constant))
    assert float(model.integrate(4.88, parameters)) == pytest.approx(expected, rel=1e-6)
    # T G / (2 C A) with the pair's 43.4 uS at 4.88 K
    assert 1 - expected / (current * model.INTEGRATION_SECONDS) == pytest.approx(0.0069, rel=0.02)


def test_slow_decision_is_counted_a_clock_later():
    # the first decision past the threshold sees 1.25 uV of overdrive
    threshold = 60.499 * 1.25e-3
    fast = model.Parameters(threshold=threshold)
    slow = model.Parameters(threshold=threshold, overdrive=(1e-6, 1e-3), delay=(40e-9, 1e-9))
    assert model.raw_count(0.0, slow) == model.raw_count(0.0, fast) + 1


def test_output_register():
    assert model.output(70, 70, False) == (4, False, 70)
    assert model.output(1, 65, False) == (0, True, 65)
    assert model.output(300, 65, False) == (239, False, 65)
    assert model.output(511, 65, False) == (255, True, 65)
    assert model.output(300, 65, True) == (255, True, 300)


def test_output_register_in_modes():
    assert model.output(70, 70, False, 0b00) == (4, False, 70, 32, False)
    assert model.output(70, 70, False, 0b11) == (4, False, 70, 32, False)
    assert model.output(70, 70, False, 0b01) == (4, False, 70, 32, True)
    assert model.output(300, 65, True, 0b01) == (255, True, 300, 64, False)
    assert model.output(100, 61, False, 0b10, stored_clocks=16) == (43, False, 61, 16, False)
    with pytest.raises(ValueError):
        model.output(100, 61, False, 4)


def test_raw_count_in_modes():
    kelvin = np.array([0.0, 2.0, 4.0])
    assert list(model.raw_count(kelvin, mode=0b11)) == list(model.raw_count(kelvin))
    assert [int(model.raw_count(0.0, mode=mode)) for mode in (0b01, 0b10)] == [61, 61]
    # the same current integrated twice as long, about twice the counts above the pedestal
    fine = int(model.raw_count(2.0, mode=0b01)) - 61
    assert abs(fine - 2 * (int(model.raw_count(2.0)) - 61)) <= 2


def test_agreement_ignores_a_common_shift_and_catches_a_swap():
    assert model.agreement(87, 31, 118) == 0
    assert model.agreement(87, 36, 123) == 0
    assert model.agreement(87, 118, 31) == 174


def test_fixed_pattern_is_independent_of_sample_order():
    rng = np.random.default_rng(3)
    ratio = 0.125 * (1 + 0.004 * rng.standard_normal(32))
    offset = 1e-3 * rng.standard_normal(32)
    threshold = 0.075 + 2e-4 * rng.standard_normal(32)
    parameters = model.Parameters(comparator_noise=2e-4)
    forward = model.fixed_pattern(parameters, ratio, offset, threshold, 1000, 11)
    backward = model.fixed_pattern(parameters, ratio[::-1], offset[::-1], threshold[::-1], 1000, 11)
    assert forward == pytest.approx(backward)
    # 1 mV at the junction moves the count by 11 LSB
    assert forward["fpn_offset_sigma_lsb"] == pytest.approx(11.0 * 1000 * np.std(offset, ddof=1), rel=0.1)
    assert forward["fpn_residual_sigma_lsb"] < 1


def test_fixed_pattern_gain_follows_the_mirror_and_the_bias_level():
    rng = np.random.default_rng(5)
    ratio = 0.125 * (1 + 0.004 * rng.standard_normal(32))
    threshold = np.full(32, 0.075)
    mirror_only = model.fixed_pattern(model.IDEAL, ratio, 1e-6 * rng.standard_normal(32), threshold, 1000, 11)
    assert mirror_only["fpn_gain_sigma_pct"] == pytest.approx(100 * np.std(ratio, ddof=1) / np.mean(ratio), rel=0.1)
    # 1 mV of offset takes 0.29 % from the detector's 0.35 V bias, and so from its current's slope
    offset_only = model.fixed_pattern(model.IDEAL, np.full(32, 0.125) + 1e-9 * rng.standard_normal(32),
                                      1e-3 * rng.standard_normal(32), threshold, 1000, 11)
    assert offset_only["fpn_gain_sigma_pct"] == pytest.approx(100 * 1e-3 / 0.35, rel=0.15)


def test_fixed_pattern_needs_samples():
    with pytest.raises(ValueError):
        model.fixed_pattern(model.IDEAL, [0.125] * 3, [0.0] * 32, [0.075] * 32, 100, 1)


def ramp_record(trip_clock, delay=0.5e-9, start_high=False):
    """Clock, a ramp of 1.25 mV a clock from 20 mV under 75 mV, and a decision rising at trip_clock's fall."""
    time = np.arange(0, 1.3e-6, 0.05e-9)
    clock = np.where((time % 50e-9) < 25e-9, 1.8, 0.0)
    level = 0.9 + 0.055 + 1.25e-3 * time / 50e-9
    decision = np.where(time > (trip_clock * 50 + 25) * 1e-9 + delay, 1.8, 0.0)
    if start_high:
        decision[time < 30e-9] = 1.8
    return {"time": time, "v(decision)": decision, "v(clock)": clock, "v(level)": level, "v(vcm)": np.full_like(time, 0.9)}


def test_ramp_trip_reads_level_and_delay():
    level, delay = model_bench.ramp_trip(ramp_record(16, 0.6e-9))
    assert level == pytest.approx(0.055 + 1.25e-3 * 16.5, abs=1e-6)
    assert delay == pytest.approx(0.6e-9, abs=0.06e-9)
    # a latch that powers up set is cleared by the first decision
    assert model_bench.ramp_trip(ramp_record(16, start_high=True))[0] == pytest.approx(level, abs=1e-6)


def test_ramp_trip_fails_without_a_trip_or_with_a_late_one():
    with pytest.raises(waveform.WaveformError):
        model_bench.ramp_trip(ramp_record(40))
    with pytest.raises(waveform.WaveformError):
        model_bench.ramp_trip(ramp_record(16, delay=30e-9))


def test_trip_table_takes_the_lowest_trip_in_either_order():
    trips = [(0.0770, 0.5e-9), (0.0765, 0.7e-9), (0.0775, 0.4e-9)]
    for order in (trips, trips[::-1]):
        trip, overdrive, delay = model_bench.trip_table(order)
        assert trip == pytest.approx(0.0765)
        assert overdrive == pytest.approx((1e-6, 0.5e-3, 1.0e-3))
        assert delay == pytest.approx((0.7e-9, 0.5e-9, 0.4e-9))


def test_conversion_codes(tmp_path):
    path = write_record(tmp_path / "conversions.dat", record([31, 118]))
    assert model_bench.conversion_codes(path) == (31, 118)


def test_conversion_codes_fail_on_a_truncated_record():
    with pytest.raises(waveform.WaveformError):
        model_bench.conversion_codes(f"{CASES}/truncated.dat")


def test_inl_counts_a_flat_start():
    # a threshold under the reset level trips every conversion below 60 LSB at the first decision
    flat = np.round(np.maximum(IDEAL_SPAN, 60) - 56).astype(int)
    assert model.transfer_inl(IDEAL_SPAN, flat).inl == pytest.approx(60.0, abs=0.1)


def test_inl_of_a_dead_transfer_is_the_span():
    assert model.transfer_inl(IDEAL_SPAN, np.full(len(IDEAL_SPAN), 4)).inl == pytest.approx(244.0)


def test_saved_parameters_round_trip_and_truncation(tmp_path):
    samples = {"mismatch_ratio": [0.125] * 10, "mismatch_offset": [0.0] * 10, "mismatch_threshold": [0.075] * 10}
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({**dataclasses.asdict(model.IDEAL), **samples}))
    parameters, loaded = model_bench.load(str(path))
    assert parameters == model.IDEAL
    assert [len(sample) for sample in loaded] == [10, 10, 10]
    path.write_text(path.read_text()[:-20])
    with pytest.raises(waveform.WaveformError):
        model_bench.load(str(path))


def test_inl_of_a_single_jump_is_the_span():
    jump = np.where(IDEAL_SPAN < 100, 4, 250)
    assert model.transfer_inl(IDEAL_SPAN, jump).inl == pytest.approx(244.0)
