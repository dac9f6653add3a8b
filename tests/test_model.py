import dataclasses
import math

import numpy as np
import pytest

from egrix import model
from egrix.measure import MeasureError
from egrix.model import ParameterError

WEIGHTS = np.array([[100.0, 210.0, 400.0, 830.0], [110.0, 220.0, 450.0, 900.0]])


def record(**changes):
    values = dict(
        corner="tt", holes=False, peak_gain_v_per_e=15e-6, peak_offset_v=0.0, return_e_per_s=7.5e10,
        discharge_slope_v_per_s=1.5e6, lag_charge_e=200.0, fire_overdrive_v=5e-3,
        pulse_charge_e=np.array([1000.0, 10000.0]), pulse_peak_v=np.array([0.02, 0.2]),
        pulse_slope_v_per_s=np.array([2e6, 2e6]),
        rise_overdrive_v=np.array([0.01, 0.1]), rise_delay_s=np.array([40e-9, 25e-9]),
        fall_slope_v_per_s=np.array([0.5e6, 2e6]), fall_delay_s=np.array([50e-9, 30e-9]),
        dac_weights_e=WEIGHTS, step_mismatch=0.03, gain_sigma=0.01, stage_sigma=0.08,
        offset_sigma_e=400.0, enc_e=140.0,
        leakage_v_per_a=1e6, noise_sigma_v=2e-3, crossing_hz=10e6, decision_gain_v_per_e=10e-6)
    values.update(changes)
    return values


# TIME OVER THRESHOLD
# At 10000 e- and a 1000 e- threshold the trip level is 10 mV, so the charge above it is
# 10000 - 200 - 0.010 x 7.5e10 / 1.5e6 = 9300 e-, returned in 124 ns.

def test_tot_is_the_discharge_plus_trailing_less_rising_delay():
    parameters = model.Parameters(**record())
    assert model.trip_level_v(1000.0, parameters) == pytest.approx(0.010, abs=1e-12)
    assert model.over_level_s(10000.0, 0.010, parameters) == pytest.approx(124e-9, rel=1e-12)
    assert model.tot_s(10000.0, 1000.0, parameters) == pytest.approx(124e-9 + 30e-9 - 25e-9,
                                                                     rel=1e-12)


def test_tot_takes_the_trailing_delay_at_the_crossing_slope():
    slow = model.Parameters(**record(pulse_slope_v_per_s=np.array([0.5e6, 0.5e6])))
    assert model.tot_s(10000.0, 1000.0, slow) == pytest.approx(124e-9 + 50e-9 - 25e-9, rel=1e-12)
    middle = model.Parameters(**record(pulse_slope_v_per_s=np.array([1e6, 1e6])))
    assert model.fall_delay_s(1e6, middle) == pytest.approx(40e-9, rel=1e-12)
    assert model.tot_s(10000.0, 1000.0, middle) == pytest.approx(139e-9, rel=1e-12)


def test_rising_delay_follows_the_overdrive():
    parameters = model.Parameters(**record())
    assert model.rise_delay_s(0.01, parameters) == pytest.approx(40e-9, rel=1e-12)
    assert model.rise_delay_s(math.sqrt(0.01 * 0.1), parameters) == pytest.approx(32.5e-9)
    assert model.rise_delay_s(0.5, parameters) == pytest.approx(25e-9)


def test_return_current_doubles_the_discharge_time_when_halved():
    parameters = model.Parameters(**record())
    halved = model.Parameters(**record(return_e_per_s=3.75e10, discharge_slope_v_per_s=0.75e6))
    assert model.over_level_s(10000.0, 0.010, halved) == pytest.approx(
        2 * model.over_level_s(10000.0, 0.010, parameters), rel=1e-12)


def test_hit_below_the_trip_level_has_no_tot():
    parameters = model.Parameters(**record())
    assert model.tot_s(1000.0, 2000.0, parameters) == 0.0
    assert model.tot_s(1000.0, 1500.0, parameters) == 0.0


def test_return_current_and_lag_from_pulses():
    rate, lag, slope, level = 7.5e10, 300.0, 1.8e6, 0.014
    charges = np.array([4500.0, 10000.0])
    over = (charges - lag - level * rate / slope) / rate
    found_rate, found_lag = model.discharge_from_pulses(charges, over, level, slope)
    assert found_rate == pytest.approx(rate, rel=1e-9)
    assert found_lag == pytest.approx(lag, abs=1e-6)
    with pytest.raises(MeasureError):
        model.discharge_from_pulses(charges[::-1], over[::-1], level, slope)


# TRIM DAC

@pytest.mark.parametrize("code, shift", [(15, 1680.0), (-15, -1540.0), (5, 560.0), (-6, -610.0),
                                         (1, 110.0), (-1, -100.0), (8, 900.0), (-8, -830.0),
                                         (0, 0.0)])
def test_dac_code_to_shift(code, shift):
    assert model.dac_shift_e(code, WEIGHTS) == pytest.approx(shift, abs=1e-12)


def test_dac_codes_as_an_array():
    codes = np.array([-15, -1, 0, 1, 15])
    assert model.dac_shift_e(codes, WEIGHTS) == pytest.approx([-1540, -100, 0, 110, 1680])


@pytest.mark.parametrize("code", [16, -16, 2.0, True, "3"])
def test_dac_refuses_a_bad_code(code):
    with pytest.raises((ValueError, TypeError)):
        model.dac_shift_e(code, WEIGHTS)


@pytest.mark.parametrize("weights", [WEIGHTS.T, -WEIGHTS, np.full((2, 4), np.nan)])
def test_dac_refuses_bad_weights(weights):
    with pytest.raises(ParameterError):
        model.dac_shift_e(3, weights)


def test_threshold_of_a_pixel():
    assert model.threshold_e(3, -250.0, WEIGHTS, 1000.0) == pytest.approx(1080.0)
    assert model.threshold_e(-3, 250.0, WEIGHTS, 1000.0) == pytest.approx(940.0)


# OFFSET, LEAKAGE AND ENC

def test_offset_sigma_adds_in_power():
    assert model.offset_sigma_e([1.0, -0.5], [2e-3, 4e-3], 20e-6) == pytest.approx(
        math.sqrt(8e-6) / 20e-6)
    with pytest.raises(MeasureError):
        model.offset_sigma_e([1.0], [2e-3, 4e-3], 20e-6)


def test_leakage_lowers_the_threshold():
    parameters = model.Parameters(**record())
    assert model.leakage_shift_e(1e-9, parameters) == pytest.approx(-1e-3 / 15e-6)


def test_enc_of_a_white_spectrum():
    frequency = np.linspace(1.0, 1e8 + 1.0, 1001)
    density = np.full(frequency.shape, 1e-6)
    assert model.enc_e(frequency, density, 20e-6) == pytest.approx(500.0, rel=1e-9)


# DECISION NOISE
# White noise through CR-RC^2 has |H|^2 = x^2 / (1 + x^2)^3 with x = 2 pi f tau, so the power
# is pi / 16 and the second moment 3 pi / 16 over 2 pi tau: f0 = sqrt(3) / (2 pi tau).

def cr_rc2(tau, points=40001):
    frequency = np.logspace(0, 13, points)
    x = 2 * math.pi * frequency * tau
    return frequency, 1e-6 * x / (1 + x * x) ** 1.5


def test_rice_rate_of_cr_rc2():
    tau = 10e-9
    frequency, density = cr_rc2(tau)
    sigma, slope = model.decision_moments(frequency, density, 1e18)
    assert model.crossing_hz(sigma, slope) == pytest.approx(math.sqrt(3) / (2 * math.pi * tau),
                                                            rel=1e-3)
    assert sigma == pytest.approx(1e-6 * math.sqrt(math.pi / 16 / (2 * math.pi * tau)), rel=1e-3)


def test_one_pole_through_the_decision_pole():
    # white 1 uV/rtHz through poles at 10 MHz and 1 MHz: power pi/2 f1 f2 / (f1 + f2), and a
    # crossing rate of sqrt(f1 f2)
    frequency = np.logspace(0, 13, 60001)
    density = 1e-6 / np.sqrt(1 + (frequency / 10e6) ** 2)
    sigma, slope = model.decision_moments(frequency, density, 1e6)
    assert sigma ** 2 == pytest.approx(1e-12 * math.pi / 2 * 1e13 / 11e6, rel=1e-3)
    assert model.crossing_hz(sigma, slope) == pytest.approx(math.sqrt(10e6 * 1e6), rel=2e-3)
    wider, _ = model.decision_moments(frequency, density, 2e6)
    assert wider > 1.2 * sigma


def test_noise_hit_rate_of_each_threshold():
    parameters = model.Parameters(**record())
    levels = np.array([0.010, 0.012])
    expected = 10e6 * np.exp(-0.5 * (levels / 2e-3) ** 2)
    assert model.noise_hit_rate_hz([1000.0, 1200.0], parameters) == pytest.approx(expected,
                                                                                  rel=1e-12)
    assert model.decision_width_e(parameters) == pytest.approx(200.0, rel=1e-12)
    one = model.threshold_at_rate_e(1.0, parameters)
    assert model.noise_hit_rate_hz(one, parameters) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(MeasureError):
        model.threshold_at_rate_e(20e6, parameters)


def test_filtered_peak_of_a_step_and_a_short_pulse():
    time = np.linspace(0.0, 1e-6, 10001)
    step = np.where(time > 0.1e-6, 1.0, 0.0)
    assert model.filtered_peak(time, step, 10e6) == pytest.approx(1.0, rel=1e-6)
    short = np.where((time > 0.1e-6) & (time < 0.1e-6 + 10e-9), 1.0, 0.0)
    # a 10 ns pulse through a 1 MHz pole rises to 1 - exp(-10 ns / 159 ns)
    expected = 1 - math.exp(-10e-9 * 2 * math.pi * 1e6)
    assert model.filtered_peak(time, short, 1e6) == pytest.approx(expected, rel=0.02)


def test_decision_pole_from_the_rising_delay():
    # delay 80 ns at 10 mV and 40 ns at 40 mV: a power of -1/2, so 160 ns at 2.5 mV
    pole = model.decision_pole_hz(2.5e-3, [0.01, 0.04, 0.1], [80e-9, 40e-9, 20e-9])
    assert pole == pytest.approx(1 / (2 * math.pi * 160e-9), rel=1e-9)
    with pytest.raises(MeasureError):
        model.decision_pole_hz(2.5e-3, [0.04, 0.01], [40e-9, 80e-9])


def test_decision_density_adds_the_discriminator_below_its_unity_gain():
    frequency = np.array([1e3, 1e6, 1e7, 1e8])
    out = np.full(4, 3e-7)
    vth = np.full(4, 4e-7)
    stage = np.array([3.0, 3.0, 1.5, 0.5])
    # OUT reaches the stage with the same gain as VTH, so the own density adds as it is
    charge_to_stage = np.array([6.0, 6.0, 3.0, 1.0])
    charge_to_out = np.full(4, 2.0)
    density = model.decision_density(frequency, out, vth, stage, charge_to_stage, charge_to_out)
    assert density[:3] == pytest.approx(np.full(3, 5e-7), rel=1e-12)
    assert density[3] == pytest.approx(3e-7, rel=1e-12)
    with pytest.raises(MeasureError):
        model.decision_density(frequency, out, vth, stage, -charge_to_stage, charge_to_out)


# PARAMETER RECORD

def test_record_from_a_mapping():
    parameters = model.Parameters.from_mapping(record())
    assert parameters.corner == "tt"
    assert parameters.dac_weights_e.shape == (2, 4)


@pytest.mark.parametrize("name", [field.name for field in dataclasses.fields(model.Parameters)])
def test_missing_field_fails(name):
    values = record()
    del values[name]
    with pytest.raises(ParameterError, match=name):
        model.Parameters.from_mapping(values)


@pytest.mark.parametrize("changes", [
    {"return_e_per_s": float("nan")}, {"peak_gain_v_per_e": "15u"}, {"enc_e": -140.0}, {"decision_gain_v_per_e": 0.0},
    {"fire_overdrive_v": True}, {"rise_delay_s": np.array([40e-9])},
    {"fall_slope_v_per_s": np.array([2e6, 0.5e6])}, {"dac_weights_e": np.ones((4, 2))},
    {"pulse_peak_v": ["a", "b"]}, {"step_mismatch": 3.0}, {"corner": ""}, {"extra": 1.0},
    {"holes": 1}, {"holes": "yes"}])
def test_garbled_record_fails(changes):
    with pytest.raises(ParameterError):
        model.Parameters.from_mapping(record(**changes))


def test_record_must_be_a_mapping():
    with pytest.raises(ParameterError):
        model.Parameters.from_mapping([("corner", "tt")])


# PIXEL STEP
def test_a_pixels_step_scales_with_its_gain_and_first_stage():
    units = np.ones((3, 15))
    weights = model.pixel_weights_e(100.0, units, gain=np.array([1.0, 1.2, 1.0]),
                                    stage=np.array([1.0, 1.0, 0.9]))
    assert np.allclose(weights[0, 1], [100.0, 200.0, 400.0, 800.0])
    assert np.allclose(weights[1], 1.2 * weights[0])
    assert np.allclose(weights[2], 0.9 * weights[0])
    assert model.dac_shift_e(np.array([15, 15, 15]), weights).tolist() == pytest.approx(
        [1500.0, 1800.0, 1350.0])


def test_each_bit_takes_its_own_units():
    units = np.ones((1, 15))
    units[0, 0] = 1.1       # bit 0
    units[0, 3] = 0.5       # one of bit 2's four
    weights = model.pixel_weights_e(10.0, units)
    assert np.allclose(weights[0, 0], [11.0, 20.0, 35.0, 80.0])


def test_units_must_be_fifteen():
    with pytest.raises(ParameterError):
        model.pixel_weights_e(10.0, np.ones((2, 14)))


def test_relative_sigma_adds_in_power():
    assert model.relative_sigma([0.03, 0.04], 1.0) == pytest.approx(0.05)
    assert model.relative_sigma([3.0, 4.0], 100.0) == pytest.approx(0.05)


# TRIM RANGE RULE
def test_share_without_step_spread_is_the_normal_integral():
    assert model.in_range_share(400.0, 1200.0, 0.0) == pytest.approx(math.erf(3 / math.sqrt(2)))
    assert model.in_range_share(400.0, (800.0, 1600.0), 0.0) == pytest.approx(
        (math.erf(2 / math.sqrt(2)) + math.erf(4 / math.sqrt(2))) / 2)
    assert model.in_range_share(400.0, 1000.0, 0.0, margin_e=200.0) == pytest.approx(
        math.erf(3 / math.sqrt(2)))


def test_step_spread_lowers_the_share():
    assert model.in_range_share(400.0, 1560.0, 0.1) < model.in_range_share(400.0, 1560.0, 0.0)


def test_rule_without_step_spread_is_the_normal_quantile():
    # 99.99 % of a normal lies within 3.8906 sigma
    full_scale = model.rule_full_scale_e(400.0, 0.0, 0.9999)
    assert full_scale / 400.0 == pytest.approx(3.8906, abs=2e-4)
    assert model.in_range_share(400.0, full_scale, 0.0) == pytest.approx(0.9999, abs=1e-9)


def test_rule_with_the_transistors_step_spread_needs_more_sigmas():
    # an 11.6 % spread of each pixel's step puts 99.99 % near 4.3 sigma
    assert model.rule_full_scale_e(394.0, 0.116, 0.9999) / 394.0 == pytest.approx(4.36, abs=0.02)


def test_full_scale_sigma_averages_the_units():
    assert model.full_scale_sigma(0.0, 0.0, 0.15) == pytest.approx(0.15 / math.sqrt(15))
    assert model.full_scale_sigma(0.03, 0.04, 0.0) == pytest.approx(0.05)


def test_percentile_sigma_of_a_normal_ignores_a_tail():
    values = np.random.default_rng(5).normal(0.0, 100.0, 20000)
    values[:20] = -1e6
    assert model.percentile_sigma(values) == pytest.approx(100.0, rel=0.02)


def test_parameters_from_a_bench_record(tmp_path):
    parameters = model.Parameters(**record())
    path = tmp_path / "model_record.npz"
    np.savez(path, density=np.ones(3), **{f"parameter_{field.name}": np.asarray(getattr(parameters, field.name))
                                          for field in dataclasses.fields(parameters)})
    again = model.Parameters.from_record(np.load(path))
    assert again.corner == "tt"
    assert again.decision_gain_v_per_e == parameters.decision_gain_v_per_e
    assert np.array_equal(again.dac_weights_e, parameters.dac_weights_e)
    with pytest.raises(ParameterError, match="parameter_enc_e"):
        model.Parameters.from_record({key: value for key, value in np.load(path).items()
                                      if key != "parameter_enc_e"})


# HOLE MODE
def test_the_mode_is_a_flag():
    assert model.Parameters(**record()).holes is False
    assert model.Parameters(**record(holes=np.bool_(True))).holes is True
    assert model.polarity_sign(False) == 1 and model.polarity_sign(True) == -1


def test_the_pair_keeps_its_sign_and_the_baseline_turns_round():
    # a pair device that raises the trip point by 2 mV, a preamplifier device that raises the
    # baseline by 1 mV
    assert model.threshold_shift_v(2e-3, 0.0, False) == model.threshold_shift_v(2e-3, 0.0, True) == 2e-3
    assert model.threshold_shift_v(0.0, 1e-3, False) == -1e-3
    assert model.threshold_shift_v(0.0, 1e-3, True) == 1e-3


def test_a_device_in_both_parts_cancels_in_one_mode_and_adds_in_the_other():
    # a bias device moving both the trip point and the baseline, a preamplifier device and a
    # pair device, in volts per volt of their own draw
    pair = np.array([1.5, 0.0, 0.3])
    base = np.array([1.0, 0.4, 0.0])
    sigma = np.full(3, 1e-3)
    electrons = model.offset_sigma_e(model.threshold_shift_v(pair, base, False), sigma, 20e-6)
    holes = model.offset_sigma_e(model.threshold_shift_v(pair, base, True), sigma, 20e-6)
    assert electrons == pytest.approx(math.sqrt(0.5 ** 2 + 0.4 ** 2 + 0.3 ** 2) * 1e-3 / 20e-6)
    assert holes == pytest.approx(math.sqrt(2.5 ** 2 + 0.4 ** 2 + 0.3 ** 2) * 1e-3 / 20e-6)


def test_leakage_lowers_the_threshold_in_either_mode():
    electrons = model.Parameters(**record())
    holes = model.Parameters(**record(holes=True, peak_gain_v_per_e=12e-6))
    assert model.leakage_shift_e(1e-9, electrons) == pytest.approx(-1e-3 / 15e-6)
    assert model.leakage_shift_e(1e-9, holes) == pytest.approx(-1e-3 / 12e-6)


def test_leakage_below_the_bench_point_is_linear():
    parameters = model.Parameters(**record())
    assert model.leakage_shift_e(0.5e-9, parameters) == pytest.approx(-0.5e-3 / 15e-6)
    assert model.leakage_shift_e(0.0, parameters) == 0.0


@pytest.mark.parametrize("leakage", [1.5e-9, 6e-9, -1e-9, float("nan"), float("inf")])
def test_leakage_beyond_the_bench_point_or_the_other_way_is_refused(leakage):
    parameters = model.Parameters(**record(holes=True))
    with pytest.raises(MeasureError):
        model.leakage_shift_e(leakage, parameters)


def test_hole_tot_follows_its_own_pulse_and_discriminator():
    # with OUT on G2 the trailing edge comes 16 ns later, and the pulse returns at 6e10 h+/s
    electrons = model.Parameters(**record())
    holes = model.Parameters(**record(holes=True, fall_delay_s=np.array([66e-9, 46e-9]),
                                      return_e_per_s=6e10, discharge_slope_v_per_s=1.2e6))
    assert model.tot_s(10000.0, 1000.0, electrons) == pytest.approx(129e-9, rel=1e-12)
    assert model.tot_s(10000.0, 1000.0, holes) == pytest.approx(
        (10000 - 200 - 0.010 * 6e10 / 1.2e6) / 6e10 + 46e-9 - 25e-9, rel=1e-12)


def test_both_modes_from_one_bench_record(tmp_path):
    electrons = model.Parameters(**record())
    holes = model.Parameters(**record(holes=True, offset_sigma_e=520.0))
    path = tmp_path / "model_record.npz"
    entries = {}
    for parameters in (electrons, holes):
        prefix = model.record_prefix(parameters.holes)
        entries.update({f"{prefix}{field.name}": np.asarray(getattr(parameters, field.name))
                        for field in dataclasses.fields(parameters)})
    np.savez(path, **entries)
    assert model.Parameters.from_record(np.load(path)).holes is False
    again = model.Parameters.from_record(np.load(path), model.record_prefix(True))
    assert again.holes is True and again.offset_sigma_e == 520.0


def test_a_record_from_before_the_hole_mode_holds_electrons(tmp_path):
    parameters = model.Parameters(**record())
    path = tmp_path / "model_record.npz"
    np.savez(path, **{f"parameter_{field.name}": np.asarray(getattr(parameters, field.name))
                      for field in dataclasses.fields(parameters) if field.name != "holes"})
    assert model.Parameters.from_record(np.load(path)).holes is False
    with pytest.raises(ParameterError, match="holes_parameter_"):
        model.Parameters.from_record(np.load(path), model.record_prefix(True))
