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
