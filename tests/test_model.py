"""The period and jitter model on cases with a known answer."""

import math

import numpy as np
import pytest

from capfreq import model


def ideal(**change):
    """Blocks with no offsets, no delays, infinite gain and bandwidth."""
    values = dict(tap_high=0.9, tap_low=0.3, offset_high=0.0, offset_low=0.0, current_up=2e-6,
                  current_down=2e-6, gain=math.inf, unity_gain_rad=math.inf, parasitic=0.0)
    values.update(change)
    return model.Blocks(**values)


def test_ideal_period_is_two_c_dv_over_i():
    for capacitance in (2e-12, 5e-12, 10e-12):
        assert model.period(ideal(), capacitance) == pytest.approx(2 * capacitance * 0.6 / 2e-6, rel=1e-12)


def test_nominal_blocks_give_three_microseconds_at_five_picofarads():
    assert model.period(model.nominal(), 5e-12) == pytest.approx(3e-6, rel=1e-12)


def test_each_term_adds_its_own_share():
    blocks = ideal(gain=1000, unity_gain_rad=2 * math.pi * 20e6, parasitic=1e-12, delay_high=8e-9,
                   delay_low=6e-9)
    c = 5e-12
    charge = 2 * c * (1 + (1 + 0.2) / 1000) * 0.6 / 2e-6
    loop = 4 / (c / (c + 1e-12) * 2 * math.pi * 20e6)
    assert model.period(blocks, c) == pytest.approx(charge + 2 * (8e-9 + 6e-9) + loop, rel=1e-12)


def test_a_current_off_by_two_is_caught():
    nominal = model.period(ideal(), 5e-12)
    halved = model.period(ideal(current_up=1e-6, current_down=1e-6), 5e-12)
    assert halved == pytest.approx(2 * nominal, rel=1e-12)
    # one source alone at half: the half period it drives doubles, the other stays
    one = model.period(ideal(current_up=1e-6), 5e-12)
    assert one == pytest.approx(1.5 * nominal, rel=1e-12)


def test_offsets_enter_with_their_signs():
    nominal = model.period(ideal(), 5e-12)
    wider = model.period(ideal(offset_high=0.006, offset_low=-0.006), 5e-12)
    narrower = model.period(ideal(offset_high=-0.006, offset_low=0.006), 5e-12)
    assert wider == pytest.approx(nominal * 0.612 / 0.6, rel=1e-12)
    assert narrower == pytest.approx(nominal * 0.588 / 0.6, rel=1e-12)
    # an offset common to both thresholds moves no period
    assert model.period(ideal(offset_high=0.01, offset_low=0.01), 5e-12) == pytest.approx(nominal, rel=1e-12)


def test_delays_follow_the_slope_of_each_capacitance():
    table = {2e-6 / 10e-12: 10e-9, 2e-6 / 2e-12: 6e-9}
    blocks = ideal(delay_high=table, delay_low=table)
    assert model.delay_term(blocks, 10e-12) == pytest.approx(40e-9)
    assert model.delay_term(blocks, 2e-12) == pytest.approx(24e-9)
    with pytest.raises(model.ModelError):
        model.delay_term(blocks, 20e-12)


def test_a_straight_line_has_no_nonlinearity_and_a_one_over_c_term_has_some():
    capacitances = [2e-12, 4e-12, 6e-12, 8e-12, 10e-12]
    assert model.nonlinearity_pct(ideal(), capacitances) == pytest.approx(0, abs=1e-9)
    bent = ideal(unity_gain_rad=2 * math.pi * 1e6, parasitic=5e-12)
    assert model.nonlinearity_pct(bent, capacitances) > 0.5


def test_decision_errors_enter_three_periods_one_two_one():
    errors = model.period_errors([1.0, 0, 0, 0, 0])
    assert list(errors) == [1.0, 0.0]
    errors = model.period_errors([0, 1.0, 0, 0, 0])
    assert list(errors) == [2.0, 0.0]
    errors = model.period_errors([0, 0, 1.0, 0, 0])
    assert list(errors) == [1.0, 1.0]


def test_white_decision_errors_give_root_six():
    generator = np.random.default_rng(20261225)
    sigma = 1e-9
    periods = model.period_errors(generator.normal(0, sigma, 400001))
    assert np.std(periods) / sigma == pytest.approx(math.sqrt(6), rel=0.01)


def test_jitter_of_decisions_alone_is_root_six_times_one_decision():
    blocks = ideal()
    frequency = np.logspace(1, 9, 81)
    silent = (frequency, np.zeros_like(frequency), np.zeros_like(frequency))
    noise = 100e-6
    slope = 2e-6 / 5e-12
    expected = math.sqrt(6) * noise / slope / model.period(blocks, 5e-12) * 1e6
    assert model.jitter_ppm(blocks, 5e-12, noise, silent) == pytest.approx(expected, rel=1e-12)


def test_white_source_noise_over_a_half_period():
    blocks = ideal()
    frequency = np.logspace(0, 11, 20001)
    density = 1e-24
    flat = np.full_like(frequency, density)
    half = model.period(blocks, 5e-12) / 2
    # one-sided white density S integrated over a window w has variance S w / 2
    assert model.window_variance(frequency, flat, half) == pytest.approx(density * half / 2, rel=0.01)
    expected = math.sqrt(2 * density * half / 2) / 2e-6 / (2 * half) * 1e6
    assert model.jitter_ppm(blocks, 5e-12, 0.0, (frequency, flat, flat)) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("key, value", [
    ("current_up", 0), ("current_down", -2e-6), ("gain", float("nan")), ("gain", 0),
    ("unity_gain_rad", -1), ("parasitic", -1e-12), ("current_up", "two"), ("tap_high", float("inf")),
    ("current_up", float("inf")), ("gain", -float("inf")),
])
def test_bad_blocks_fail(key, value):
    with pytest.raises(model.ModelError):
        ideal(**{key: value})


@pytest.mark.parametrize("capacitance", [0, -5e-12, float("nan"), None])
def test_bad_capacitance_fails(capacitance):
    with pytest.raises(model.ModelError):
        model.period(ideal(), capacitance)


def test_crossed_thresholds_fail():
    with pytest.raises(model.ModelError):
        ideal(tap_high=0.3, tap_low=0.9)


def test_band_of_a_flat_density():
    frequency = np.logspace(1, 9, 801)
    assert model.band_variance(frequency, np.full_like(frequency, 1e-16), 1e5, 1e7) == pytest.approx(
        1e-16 * (1e7 - 1e5), rel=1e-9)
    with pytest.raises(model.ModelError):
        model.band_variance(frequency, np.full_like(frequency, 1e-16), 2e5, 2.01e5)
    with pytest.raises(model.ModelError):
        model.band_variance(frequency[::-1], np.full_like(frequency, 1e-16), 1e5, 1e7)


def test_short_or_broken_decision_sequences_fail():
    with pytest.raises(model.ModelError):
        model.period_errors([1e-9, 2e-9])
    with pytest.raises(model.ModelError):
        model.period_errors([1e-9, float("nan"), 0, 0])


def test_each_branch_takes_its_own_plate():
    plates = {"a": 0.7e-12, "b": 0.6e-12, "r1": 0.3e-12, "r2": 0.2e-12}
    blocks = ideal(gain=1000, unity_gain_rad=2 * math.pi * 20e6, parasitic=plates)
    for branch, plate in plates.items():
        assert model.period(blocks, 5e-12, branch) == pytest.approx(
            model.period(ideal(gain=1000, unity_gain_rad=2 * math.pi * 20e6, parasitic=plate), 5e-12), rel=1e-12)
    with pytest.raises(model.ModelError):
        model.period(blocks, 5e-12, "c")
    with pytest.raises(model.ModelError):
        model.period(ideal(parasitic={"a": 1e-12}), 5e-12, "b")


@pytest.mark.parametrize("plates", [{"a": -1e-12}, {"c": 1e-12}, {"r1": float("nan")}])
def test_bad_plates_fail(plates):
    with pytest.raises(model.ModelError):
        ideal(parasitic=plates)


# readings from counts N = k C + t0
def counts(capacitances, scale=1.6e8, offset=37.0):
    return [scale * c + offset for c in capacitances]


def test_straight_counts_give_d_and_c_exactly():
    a, b, r1, r2 = counts([2e-12, 8e-12, 5e-12, 2.5e-12])
    assert model.offset(r1, r2) == pytest.approx(37.0, rel=1e-12)
    assert model.differential(a, b, r1, r2) == pytest.approx(-0.6, rel=1e-12)
    assert model.ratiometric(a, r1, r2) == pytest.approx(2e-12, rel=1e-12)
    a, b, r1, r2 = counts([5e-12, 5e-12, 5e-12, 2.5e-12])
    assert model.differential(a, b, r1, r2) == 0


@pytest.mark.parametrize("per_pf, offset", [(0.6, 0.05), (0.9, 0.05), (0.6, 0.3)])
def test_differential_reading_cancels_gain_and_offset(per_pf, offset):
    def count(picofarads):
        return per_pf * picofarads + offset

    a, b, r1, r2 = count(2), count(8), count(5), count(2.5)
    assert model.offset(r1, r2) == pytest.approx(offset)
    assert model.differential(a, b, r1, r2) == pytest.approx(-0.6, abs=1e-12)
    assert model.differential(b, a, r1, r2) == pytest.approx(0.6, abs=1e-12)
    assert model.ratiometric(count(3.5), r1, r2) == pytest.approx(3.5e-12)


def test_readings_refuse_counts_under_the_offset():
    with pytest.raises(ValueError):
        model.differential(1.0, 1.0, 1.0, 1.0)
    with pytest.raises(ValueError):
        model.ratiometric(3.0, 2.0, 2.0)


def test_ideal_blocks_give_d_exactly():
    for a_pf, b_pf in [(2, 8), (3.5, 6.5), (5, 5), (8, 2)]:
        d = model.predicted_differential(ideal(), a_pf * 1e-12, b_pf * 1e-12, 5e-12, 2.5e-12)
        assert d == pytest.approx((a_pf - b_pf) / (a_pf + b_pf), rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("change", [
    dict(current_up=2.14e-6, current_down=2.14e-6), dict(current_up=1.9e-6), dict(delay_high=8e-9, delay_low=6e-9),
    dict(offset_high=0.004, offset_low=-0.002),
])
def test_current_factor_and_delay_cancel_in_d(change):
    d = model.predicted_differential(ideal(**change), 2e-12, 8e-12, 5e-12, 2.5e-12)
    assert d == pytest.approx(-0.6, rel=1e-12)


def test_reference_ratio_error_of_a_thousandth():
    # N = k C + t0 with R2 = R1 / 2.002 gives N0 = t0 - k e, e = 2 C_R2 - C_R1 taken negative:
    # e = 5 pF x 0.002 / 2.002 = 4.995 fF, so D = (C_A - C_B) / (C_A + C_B + 2 e)
    r1_pf, r2_pf = 5.0, 5.0 / 2.002
    excess = 5.0 * 0.002 / 2.002
    a, b, r1, r2 = counts([2e-12, 8e-12, r1_pf * 1e-12, r2_pf * 1e-12])
    d = model.differential(a, b, r1, r2)
    assert d == pytest.approx(-6 / (10 + 2 * excess), rel=1e-9)
    assert d - (-0.6) == pytest.approx(5.99e-4, rel=1e-3)
    # the zero stays exact
    a, b, r1, r2 = counts([5e-12, 5e-12, r1_pf * 1e-12, r2_pf * 1e-12])
    assert model.differential(a, b, r1, r2) == 0


def test_sensor_plates_bend_d_through_the_loop_lag():
    # T = k C + 4 / wu + 4 Cp / (wu C) with Cp on the sensor branches alone, so N0 = 4 / wu. A gains
    # 11.1 ns and B 2.8 ns: D = (-3.6 us + 8.4 ns) / (6 us + 13.9 ns) = -0.5972
    unity = 2 * math.pi * 20e6
    plate = 0.7e-12
    blocks = ideal(unity_gain_rad=unity, parasitic={"a": plate, "b": plate, "r1": 0.0, "r2": 0.0})
    lag = 4 * plate / unity
    k = 2 * 0.6 / 2e-6
    a, b = k * 2e-12 + lag / 2e-12, k * 8e-12 + lag / 8e-12
    expected = (a - b) / (a + b)
    assert expected == pytest.approx(-0.5972, abs=1e-4)
    assert model.predicted_differential(blocks, 2e-12, 8e-12, 5e-12, 2.5e-12) == pytest.approx(expected, rel=1e-9)
    assert expected > -0.6


@pytest.mark.parametrize("a, b, r1, r2", [
    (500, 500, 300, 300), (500, 500, 290, 300), (200, 200, 500, 400), (100, 150, 500, 400),
    (-1, 500, 500, 300), (500, 500, float("nan"), 300), (500, float("inf"), 500, 300), ("many", 500, 500, 300),
])
def test_bad_counts_fail(a, b, r1, r2):
    with pytest.raises(model.ModelError):
        model.differential(a, b, r1, r2)


@pytest.mark.parametrize("a, r1, r2", [(500, 300, 300), (-5, 500, 300), (float("nan"), 500, 300), (500, 500, -1)])
def test_bad_counts_fail_the_ratiometric_reading(a, r1, r2):
    with pytest.raises(model.ModelError):
        model.ratiometric(a, r1, r2)


def test_decisions_accumulate_over_a_reading():
    generator = np.random.default_rng(20261226)
    decisions = generator.normal(0, 1e-9, 2 * 16 + 1)
    weights = model.accumulated_weights(16)
    assert np.sum(model.period_errors(decisions)) == pytest.approx(weights @ decisions, rel=1e-12)
    assert np.sum(weights ** 2) == 8 * 16 - 2


def test_reading_noise_of_decisions_alone():
    blocks = ideal()
    frequency = np.logspace(1, 9, 81)
    silent = (frequency, np.zeros_like(frequency), np.zeros_like(frequency))
    sigma = 100e-6 / (2e-6 / 5e-12)
    total = model.period(blocks, 5e-12)
    assert model.reading_noise_ppm(blocks, 5e-12, 100e-6, silent, 1) == pytest.approx(
        model.jitter_ppm(blocks, 5e-12, 100e-6, silent), rel=1e-12)
    for periods in (16, 4096):
        expected = math.sqrt(8 * periods - 2) * sigma / (periods * total) * 1e6
        assert model.reading_noise_ppm(blocks, 5e-12, 100e-6, silent, periods) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("periods", [1, 16, 4096])
def test_white_source_noise_adds_over_the_windows(periods):
    frequency = np.logspace(-3, 11, 1401)
    flat = np.full_like(frequency, 1e-24)
    half = 1.5e-6
    assert model.gated_variance(frequency, flat, half, 2 * half, periods) == pytest.approx(
        periods * 1e-24 * half / 2, rel=0.01)


def test_flicker_source_noise_adds_faster_than_the_windows():
    frequency = np.logspace(1, 9, 161)
    flicker = 1e-24 * 1e5 / frequency
    one = model.gated_variance(frequency, flicker, 1.5e-6, 3e-6, 1)
    assert model.gated_variance(frequency, flicker, 1.5e-6, 3e-6, 4096) > 2 * 4096 * one


@pytest.mark.parametrize("periods", [0, 2.5, -16, float("nan")])
def test_bad_reading_lengths_fail(periods):
    frequency = np.logspace(1, 9, 81)
    silent = (frequency, np.zeros_like(frequency), np.zeros_like(frequency))
    with pytest.raises(model.ModelError):
        model.reading_noise_ppm(ideal(), 5e-12, 100e-6, silent, periods)
