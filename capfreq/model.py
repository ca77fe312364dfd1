"""Period, jitter and readings of the converter from its block parameters.

    T = 2 C [1 + (1 + Cp/C)/A0] dV_eff / I_eff + 2 (t_up + t_dn) + 4 / (beta wu),   beta = C / (C + Cp)

dV_eff is the tap difference plus the comparator's offset difference at the two thresholds, and
I_eff the harmonic mean of the charge and discharge currents, because each half period takes
C dV / I of its own current. The delays t_up and t_dn are the comparator's on the ramp I_eff / C.
Cp is the capacitance from INN to ground with the selected branch of the mux, so each branch has its own.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from . import post


# mux branches: sensor A, sensor B, the 5 pF reference R1 and the 2.5 pF reference R2
BRANCHES = ("a", "b", "r1", "r2")
REFERENCE = 5e-12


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


def _capacitance(name, value):
    number = _finite(name, value)
    if number < 0:
        raise ModelError(f"{name} must be zero or positive, not {value!r}")
    return number


@dataclass
class Blocks:
    """Figures of the block runs at one corner, in SI units.

    tap_high and tap_low are the ladder's thresholds, offset_high and offset_low the comparator's
    trip points above them. delay_high and delay_low map a ramp slope (V/s) to the comparator's delay
    at that threshold; a single number stands for every slope. parasitic is Cp, a dict by branch or
    a single number for every branch.
    """

    tap_high: float
    tap_low: float
    offset_high: float
    offset_low: float
    current_up: float
    current_down: float
    gain: float
    unity_gain_rad: float
    parasitic: object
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
        if isinstance(self.parasitic, dict):
            unknown = set(self.parasitic) - set(BRANCHES)
            if unknown:
                raise ModelError(f"parasitic names no branch {sorted(unknown)}; the branches are {BRANCHES}")
            self.parasitic = {branch: _capacitance(f"parasitic of {branch}", value)
                              for branch, value in self.parasitic.items()}
        else:
            self.parasitic = _capacitance("parasitic", self.parasitic)
        if self.swing <= 0:
            raise ModelError(f"the upper trip point {self.tap_high + self.offset_high:.4g} V is not above "
                             f"the lower one {self.tap_low + self.offset_low:.4g} V")

    def plate(self, branch):
        """Cp with `branch` selected."""
        if branch not in BRANCHES:
            raise ModelError(f"no branch {branch!r}; the branches are {BRANCHES}")
        if not isinstance(self.parasitic, dict):
            return self.parasitic
        if branch not in self.parasitic:
            raise ModelError(f"no parasitic for branch {branch!r}")
        return self.parasitic[branch]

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


def charge_term(blocks, capacitance, branch="a"):
    """2 C [1 + (1 + Cp/C)/A0] dV_eff / I_eff: the ramps, with the finite-gain charge."""
    c = _positive("capacitance", capacitance)
    return 2 * c * (1 + (1 + blocks.plate(branch) / c) / blocks.gain) * blocks.swing / blocks.current


def delay_term(blocks, capacitance):
    """2 (t_up + t_dn): each comparator delay overshoots its threshold and is ramped back."""
    t_up, t_dn = blocks.delays(_positive("capacitance", capacitance))
    return 2 * (t_up + t_dn)


def loop_term(blocks, capacitance, branch="a"):
    """4 / (beta wu): the virtual ground moves by 2 slope / (beta wu) at each reversal."""
    c = _positive("capacitance", capacitance)
    beta = c / (c + blocks.plate(branch))
    return 4 / (beta * blocks.unity_gain_rad)


def period(blocks, capacitance, branch="a"):
    """T of `capacitance` as the feedback capacitor on `branch` of the mux."""
    return (charge_term(blocks, capacitance, branch) + delay_term(blocks, capacitance)
            + loop_term(blocks, capacitance, branch))


def nonlinearity_pct(blocks, capacitances):
    """Largest deviation of the model's periods from their least-squares line, in % of the span."""
    return post.nonlinearity_pct(capacitances, [period(blocks, c) for c in capacitances])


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


# Reading noise. A decision error d_k delays crossing k and the ramp back from its overshoot, so it
# shifts every later edge by 2 d_k and the oscillator's phase walks. We take the count's noise as
# that of the sum of N consecutive periods, which carries the decisions with weights 1, 2, ..., 2, 1,
# a variance of (8N - 2) sigma^2. Adding N periods' jitter as if independent would give 6N sigma^2,
# too little, because neighbouring periods share a decision. The sources' noise is integrated over
# the N half periods in which each one feeds the capacitor, so that its flicker part, which is
# correlated from period to period, grows faster than N. Source noise below the .noise's first
# frequency (10 Hz) is left out, because the current cancels in both readings and the reference
# counts follow within a fraction of a second.
GATED_POINTS = 16
GATED_SPLIT = 20


def accumulated_weights(periods):
    """Weight of each decision error in the sum of `periods` consecutive periods."""
    count = _periods(periods)
    weights = np.zeros(2 * count + 1)
    for start in range(0, 2 * count, 2):
        weights[start:start + 3] += DECISION_WEIGHTS
    return weights


def _periods(periods):
    number = _positive("periods", periods)
    if number != int(number):
        raise ModelError(f"periods must be a whole number, not {periods!r}")
    return int(number)


def gated_variance(frequency, density, window, spacing, periods):
    """Variance of a noise integrated over `periods` windows of length `window`, one every `spacing`.

    The gain |w sinc(f w)|^2 |sin(pi f N s) / sin(pi f s)|^2 has lobes 1/(N s) wide, so it is taken
    on a grid of a sixteenth of that up to 20 / s, joined with the density's own points, and above
    20 / s at its mean, N / (2 (pi f)^2). Noise below the density's first frequency is left out, as
    in window_variance.
    """
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.size < 2 or f.size != s.size or np.any(np.diff(f) <= 0) or np.any(s < 0) or f[0] <= 0:
        raise ModelError("a noise density needs rising positive frequencies and non-negative values")
    w = _positive("window", window)
    spacing = _positive("spacing", spacing)
    count = _periods(periods)

    top = min(f[-1], GATED_SPLIT / spacing)
    step = min(1 / (count * spacing), 1 / w) / GATED_POINTS
    fine = np.union1d(np.append(np.arange(f[0], top, step), top), f[f < top])
    fine_density = np.interp(np.log(fine), np.log(f), s)
    x = np.pi * fine * spacing
    sine = np.sin(x)
    near_peak = np.abs(sine) < 1e-9
    comb = np.where(near_peak, count ** 2, (np.sin(count * x) / np.where(near_peak, 1, sine)) ** 2)
    gain = (w * np.sinc(fine * w)) ** 2 * comb
    low = np.trapezoid(fine_density * gain, fine)

    above = f > top
    tail_f = np.concatenate(([top], f[above]))
    tail_s = np.concatenate(([np.interp(np.log(top), np.log(f), s)], s[above]))
    high = count * np.trapezoid(tail_s / (2 * (np.pi * tail_f) ** 2), tail_f)
    return float(low + high)


def reading_noise_ppm(blocks, capacitance, decision_rms_v, current_noise, periods, branch="a"):
    """Rms noise of a count over `periods` consecutive periods, in ppm of the count: an estimate."""
    c = _positive("capacitance", capacitance)
    count = _periods(periods)
    total = period(blocks, c, branch)
    decisions = decision_sigma(decision_rms_v, blocks.slope(c)) * np.linalg.norm(accumulated_weights(count))
    frequency, density_up, density_down = current_noise
    half = total / 2
    sources = (gated_variance(frequency, density_up, half, total, count) / blocks.current_up ** 2
               + gated_variance(frequency, density_down, half, total, count) / blocks.current_down ** 2)
    return math.sqrt(decisions ** 2 + sources) / (count * total) * 1e6


# Readings. Counts over the same number of periods are linear in the capacitance, N = k C + N0, so
# the two references give both the scale and the offset.
def _count(name, value):
    number = _finite(f"count {name}", value)
    if number < 0:
        raise ModelError(f"count {name} must not be negative, not {value!r}")
    return number


def offset(r1, r2):
    """N0 = 2 R2 - R1, from the counts of the 5 pF and the 2.5 pF reference."""
    r1, r2 = _count("R1", r1), _count("R2", r2)
    n0 = 2 * r2 - r1
    if r1 <= n0:
        raise ModelError(f"R1 = {r1:.6g} is not above N0 = 2 R2 - R1 = {n0:.6g}: "
                         "the 5 pF reference must count more than the 2.5 pF one")
    return n0


def ratiometric(a, r1, r2, reference=REFERENCE):
    """C = 5 pF (A - N0) / (R1 - N0)."""
    a, n0 = _count("A", a), offset(r1, r2)
    return reference * (a - n0) / (_count("R1", r1) - n0)


def differential(a, b, r1, r2):
    """D = (A - B) / (A + B - 2 N0)."""
    a, b, n0 = _count("A", a), _count("B", b), offset(r1, r2)
    span = a + b - 2 * n0
    if span <= 0:
        raise ModelError(f"A + B - 2 N0 = {span:.6g} is not positive: the sensors count no more than the offset")
    return (a - b) / span


def predicted_differential(blocks, sensor_a, sensor_b, reference_1, reference_2):
    """The model's D, each branch's period standing for its count, because a common scale cancels."""
    return differential(period(blocks, sensor_a, "a"), period(blocks, sensor_b, "b"),
                        period(blocks, reference_1, "r1"), period(blocks, reference_2, "r2"))
