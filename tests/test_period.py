import numpy as np
import pytest

from capfreq.period import WaveformError, average_over_periods, crossings, load, periods, phases, settled_period

VDD = 1.8


def square(period, high, cycles=5, start_high=False, step=1e-9, edge=2e-9):
    """Trapezoidal square wave, high for `high` seconds of each period."""
    samples, high_samples = round(period / step), round(high / step)
    sample = np.arange(cycles * samples)
    phase = sample % samples
    level = phase < high_samples if start_high else phase >= samples - high_samples
    width = round(edge / step)
    value = np.convolve(level.astype(float), np.ones(width) / width, mode="same") * VDD
    return sample * step, value


def test_known_period():
    time, value = square(3.0e-6, 1.5e-6)
    assert settled_period(time, value, VDD / 2) == pytest.approx(3.0e-6, rel=1e-4)


def test_rising_edges_only():
    time, value = square(3.0e-6, 1.5e-6)
    rises = crossings(time, value, VDD / 2, rising=True)
    falls = crossings(time, value, VDD / 2, rising=False)
    assert np.all(np.diff(rises) == pytest.approx(3.0e-6, rel=1e-4))
    assert np.all(np.abs(rises[:, None] - falls[None, :]) > 1e-6)


@pytest.mark.parametrize("high,start_high", [(1.0e-6, False), (2.0e-6, False), (1.0e-6, True), (2.0e-6, True)])
def test_unequal_phases(high, start_high):
    time, value = square(3.0e-6, high, start_high=start_high)
    assert settled_period(time, value, VDD / 2) == pytest.approx(3.0e-6, rel=1e-4)
    high_time, low_time = phases(time, value, VDD / 2)
    assert high_time == pytest.approx(high, rel=1e-3)
    assert low_time == pytest.approx(3.0e-6 - high, rel=1e-3)


def test_power_over_whole_periods():
    time, value = square(3.0e-6, 1.0e-6)
    current = np.where(value > VDD / 2, 30e-6, 10e-6)
    assert average_over_periods(time, value, current, VDD / 2) == pytest.approx((30e-6 + 2 * 10e-6) / 3, rel=2e-3)


def test_flat_waveform_fails():
    time = np.linspace(0, 10e-6, 1000)
    with pytest.raises(WaveformError):
        settled_period(time, np.full_like(time, 0.9), VDD / 2)


def test_truncated_waveform_fails():
    time, value = square(3.0e-6, 1.5e-6, cycles=1)
    with pytest.raises(WaveformError):
        periods(time, value, VDD / 2)
    with pytest.raises(WaveformError):
        settled_period(time, value, VDD / 2, count=2)


def test_too_few_periods_for_count():
    time, value = square(3.0e-6, 1.5e-6, cycles=3)
    with pytest.raises(WaveformError):
        settled_period(time, value, VDD / 2, count=5)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "osc.txt"
    path.write_text("0 0\n1e-9 oops\n")
    with pytest.raises(WaveformError):
        load(path)
    path.write_text("0 0\n")
    with pytest.raises(WaveformError):
        load(path)
    with pytest.raises(WaveformError):
        load(tmp_path / "missing.txt")


def test_file_round_trip(tmp_path):
    time, value = square(3.0e-6, 1.2e-6)
    path = tmp_path / "osc.txt"
    np.savetxt(path, np.column_stack([time, value]))
    loaded_time, loaded_value = load(path)
    assert settled_period(loaded_time, loaded_value, VDD / 2) == pytest.approx(3.0e-6, rel=1e-4)


def test_runt_pulse_fails():
    time, value = square(3.0e-6, 1.5e-6)
    runt = (time > 13.6e-6) & (time < 13.603e-6)
    value = np.where(runt, 0.0, value)
    with pytest.raises(WaveformError):
        settled_period(time, value, VDD / 2)
