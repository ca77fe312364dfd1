"""Period and jitter of the converter from its block parameters.

    T = 2 C [1 + (1 + Cp/C)/A0] dV_eff / I_eff + 2 (t_up + t_dn) + 4 / (beta wu),   beta = C / (C + Cp)

dV_eff is the tap difference plus the comparator's offset difference at the two thresholds, and
I_eff the harmonic mean of the charge and discharge currents, because each half period takes
C dV / I of its own current. The delays t_up and t_dn are the comparator's on the ramp I_eff / C.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from .post import nonlinearity_pct as line_deviation_pct


class ModelError(ValueError):
    """A parameter that no physical block can have."""


def _number(name, value):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None


def _positive(name, value, infinite=False):
    number = _number(name, value)
    if math.isnan(number) or number <= 0 or (math.isinf(number) and not infinite):
        raise ModelError(f"{name} must be a positive {'' if infinite else 'finite '}number, not {value!r}")
    return number


def _finite(name, value):
    number = _number(name, value)
    if not math.isfinite(number):
        raise ModelError(f"{name} must be finite, not {value!r}")
    return number


@dataclass
class Blocks:
    """Figures of the block runs at one corner, in SI units.

    tap_high and tap_low are the ladder's thresholds, offset_high and offset_low the comparator's
    trip points above them. delay_high and delay_low map a ramp slope (V/s) to the comparator's delay
    at that threshold; a single number stands for every slope.
    """

    tap_high: float
    tap_low: float
    offset_high: float
    offset_low: float
    current_up: float
    current_down: float
    gain: float
    unity_gain_rad: float
    parasitic: float
    delay_high: object = 0.0
    delay_low: object = 0.0
    noise: dict = field(default_factory=dict)

    def __post_init__(self):
        self.tap_high = _finite("tap_high", self.tap_high)
        self.tap_low = _finite("tap_low", self.tap_low)
        self.offset_high = _finite("offset_high", self.offset_high)
        self.offset_low = _finite("offset_low", self.offset_low)
        self.current_up = _positive("current_up", self.current_up)
        self.current_down = _positive("current_down", self.current_down)
        self.gain = _positive("gain", self.gain, infinite=True)
        self.unity_gain_rad = _positive("unity_gain_rad", self.unity_gain_rad, infinite=True)
        self.parasitic = _finite("parasitic", self.parasitic)
        if self.parasitic < 0:
            raise ModelError(f"parasitic must be zero or positive, not {self.parasitic!r}")
        if self.swing <= 0:
            raise ModelError(f"the upper trip point {self.tap_high + self.offset_high:.4g} V is not above "
                             f"the lower one {self.tap_low + self.offset_low:.4g} V")

    @property
    def swing(self):
        """dV_eff: the distance between the two trip points."""
        return (self.tap_high + self.offset_high) - (self.tap_low + self.offset_low)

    @property
    def current(self):
        """I_eff: harmonic mean of the two source currents."""
        return 2 / (1 / self.current_up + 1 / self.current_down)

    def slope(self, capacitance):
        return self.current / capacitance

    def delays(self, capacitance):
        slope = self.slope(capacitance)
        return _delay(self.delay_high, slope, "delay_high"), _delay(self.delay_low, slope, "delay_low")


def nominal():
    """The design values: taps at 0.9 and 0.3 V, 2 uA sources, an ideal amplifier and comparator."""
    return Blocks(tap_high=0.9, tap_low=0.3, offset_high=0.0, offset_low=0.0, current_up=2e-6,
                  current_down=2e-6, gain=math.inf, unity_gain_rad=math.inf, parasitic=0.0)


def _delay(table, slope, name):
    """Delay at a ramp slope, interpolated in log slope between measured points."""
    if callable(table):
        return _finite(name, table(slope))
    if isinstance(table, dict):
        if not table:
            raise ModelError(f"{name} has no points")
        slopes = np.array(sorted(table))
        values = np.array([_finite(name, table[s]) for s in slopes])
        if slope < slopes[0] * 0.999 or slope > slopes[-1] * 1.001:
            raise ModelError(f"{name}: slope {slope:.4g} V/s outside the measured {slopes[0]:.4g} to {slopes[-1]:.4g}")
        return float(np.interp(np.log(slope), np.log(slopes), values))
    return _finite(name, table)


def charge_term(blocks, capacitance):
    """2 C [1 + (1 + Cp/C)/A0] dV_eff / I_eff: the ramps, with the finite-gain charge."""
    c = _positive("capacitance", capacitance)
    return 2 * c * (1 + (1 + blocks.parasitic / c) / blocks.gain) * blocks.swing / blocks.current


def delay_term(blocks, capacitance):
    """2 (t_up + t_dn): each comparator delay overshoots its threshold and is ramped back."""
    t_up, t_dn = blocks.delays(_positive("capacitance", capacitance))
    return 2 * (t_up + t_dn)


def loop_term(blocks, capacitance):
    """4 / (beta wu): the virtual ground moves by 2 slope / (beta wu) at each reversal."""
    c = _positive("capacitance", capacitance)
    beta = c / (c + blocks.parasitic)
    return 4 / (beta * blocks.unity_gain_rad)


def period(blocks, capacitance):
    return charge_term(blocks, capacitance) + delay_term(blocks, capacitance) + loop_term(blocks, capacitance)


def nonlinearity_pct(blocks, capacitances):
    """Largest deviation of the model's periods from their least-squares line, in % of the span."""
    return line_deviation_pct(capacitances, [period(blocks, c) for c in capacitances])


# Jitter. A decision error d_k at crossing k lengthens the half period that ends there and the next
# one, which must ramp back the extra overshoot, so period j carries d(2j-1) + 2 d(2j) + d(2j+1).
DECISION_WEIGHTS = (1, 2, 1)


def period_errors(decision_errors):
    """Period errors from a sequence of decision errors, two decisions a period."""
    d = np.asarray(decision_errors, dtype=float)
    if d.ndim != 1 or d.size < 3:
        raise ModelError("need a sequence of three or more decision errors")
    if not np.all(np.isfinite(d)):
        raise ModelError("decision errors must be finite")
    starts = np.arange(0, d.size - 2, 2)
    w0, w1, w2 = DECISION_WEIGHTS
    return w0 * d[starts] + w1 * d[starts + 1] + w2 * d[starts + 2]


def decision_sigma(voltage_noise_rms, slope):
    """Time error of one decision: the rms voltage noise at the comparator over the ramp slope."""
    return _finite("voltage noise", voltage_noise_rms) / _positive("slope", slope)


def window_variance(frequency, density, window):
    """Variance of a noise integrated over a window: the density (unit^2/Hz) through |sin(pi f w)/(pi f)|^2."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.size < 2 or f.size != s.size or np.any(np.diff(f) <= 0) or np.any(s < 0) or f[0] <= 0:
        raise ModelError("a noise density needs rising positive frequencies and non-negative values")
    gain = (np.sin(np.pi * f * window) / (np.pi * f)) ** 2
    return float(np.trapezoid(s * gain, f))


def band_variance(frequency, density, low, high):
    """Variance of a voltage noise density (V^2/Hz) between the frequencies `low` and `high`."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.size < 2 or f.size != s.size or np.any(np.diff(f) <= 0) or np.any(s < 0):
        raise ModelError("a noise density needs rising frequencies and non-negative values")
    inside = (f >= low) & (f <= high)
    if inside.sum() < 2:
        raise ModelError(f"fewer than two noise points between {low:.3g} and {high:.3g} Hz")
    return float(np.trapezoid(s[inside], f[inside]))


def jitter_ppm(blocks, capacitance, decision_rms_v, current_noise):
    """Period jitter, rms in ppm of the period: an estimate.

    decision_rms_v is the rms voltage noise at the comparator's decision (tap, comparator input and
    amplifier output together). current_noise gives (frequency, density up, density down) of the
    two sources in A^2/Hz; each is integrated over its own half period.
    """
    c = _positive("capacitance", capacitance)
    total = period(blocks, c)
    decisions = decision_sigma(decision_rms_v, blocks.slope(c))
    weights = math.sqrt(sum(w * w for w in DECISION_WEIGHTS))
    frequency, density_up, density_down = current_noise
    half = total / 2
    sources = (window_variance(frequency, density_up, half) / blocks.current_up ** 2
               + window_variance(frequency, density_down, half) / blocks.current_down ** 2)
    sigma = math.sqrt((weights * decisions) ** 2 + sources)
    return sigma / total * 1e6
