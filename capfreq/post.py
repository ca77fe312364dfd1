"""Post steps of the benches: figures from the waveforms a deck wrote in its run folder."""

import os
import sys

import numpy as np

from . import model
from .period import WaveformError, average_over_periods, crossings, load, settled_period

LINEARITY_PF = [2, 4, 6, 8, 10]
DRIFT_TEMPS = [-40, 0, 27, 55, 85]
SUPPLY_LOW, SUPPLY_HIGH = 1.62, 1.98
SETTLED_WITHIN = 0.01
# stability cases: each branch selected (0 sensor A, 1 sensor B, 2 R1, 3 R2) at each AOUT level
BRANCHES = {"0": "a", "1": "b", "2": "r1", "3": "r2"}
LEVELS = ["0.3", "0.6", "0.9"]
STABILITY_CASES = [f"{branch}_{level}" for branch in BRANCHES for level in LEVELS]

# the bias nodes and block supplies that the conversion and linearity decks write, in their order
BIAS_NODES = ["iref", "ncas", "pcas", "vnull", "vmid"]
BLOCK_SUPPLIES = ["bias_mirror", "integrator_amp", "comparator", "threshold_ladder", "steering", "cap_mux"]
BIAS_CASES = ["2p", "10p"]

# Total capacitance from a pin to VSS in the stability bench's sweeps (pF), the fixture's own 0.5 pF
# first: CSP, and the pin of the unselected sensor B
PIN_PF = [0.5, 1, 1.5, 2, 3, 4, 6, 10]
PIN_SWEEPS = ["csp", "pinb"]
PIN_MARGINS = [55, 60]

# differential bench: sensor pairs (C_A, C_B) in pF, and the whole periods averaged a branch, because
# each edge scatters by about 0.5 ns at the 0.5 ns step
DIFFERENTIAL_PAIRS = [(5, 5), (2, 8), (3.5, 6.5), (6.5, 3.5), (8, 2)]
DIFFERENTIAL_PERIODS = 4


def nonlinearity_pct(capacitance, period):
    """Largest deviation from the least-squares line, in % of the span T(max C) - T(min C)."""
    capacitance = np.asarray(capacitance, dtype=float)
    period = np.asarray(period, dtype=float)
    if capacitance.size < 3 or capacitance.size != period.size:
        raise ValueError("need three or more capacitance and period pairs")
    slope, offset = np.polyfit(capacitance, period, 1)
    residual = period - (slope * capacitance + offset)
    span = period[np.argmax(capacitance)] - period[np.argmin(capacitance)]
    if span <= 0:
        raise ValueError("period does not rise with capacitance")
    return float(np.max(np.abs(residual)) / span * 100)


def drift_ppm_per_c(temperature, period, reference=27):
    """Box method: (largest - smallest period) / period at the reference temperature / span."""
    temperature = list(temperature)
    if reference not in temperature:
        raise ValueError(f"no period at {reference} C")
    period = np.asarray(period, dtype=float)
    span = max(temperature) - min(temperature)
    return float((period.max() - period.min()) / period[temperature.index(reference)] / span * 1e6)


def startup_time(time, value, level, within=SETTLED_WITHIN, count=2):
    """End of the first full period within `within` of the settled period, and that period."""
    settled = settled_period(time, value, level, count=count)
    edges = crossings(time, value, level, rising=True)
    for start, stop in zip(edges, edges[1:]):
        if abs((stop - start) - settled) <= within * settled:
            return float(stop), settled
    raise WaveformError("no period settles")


def phase_margin(frequency, gain_db, phase_deg):
    """Unity-gain frequency and phase margin of a loop gain given in dB and continuous degrees."""
    frequency, gain_db, phase_deg = (np.asarray(x, dtype=float) for x in (frequency, gain_db, phase_deg))
    if gain_db[0] <= 0:
        raise ValueError(f"loop gain {gain_db[0]:.1f} dB at {frequency[0]:.3g} Hz: no crossover to find")
    if not -135 < phase_deg[0] < 45:
        raise ValueError(f"loop phase {phase_deg[0]:.0f} deg at {frequency[0]:.3g} Hz: the loop sign is wrong")
    below = np.nonzero(gain_db <= 0)[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls to 0 dB")
    k = below[0]
    fraction = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    log_f = np.log10(frequency[k - 1]) + fraction * (np.log10(frequency[k]) - np.log10(frequency[k - 1]))
    phase = phase_deg[k - 1] + fraction * (phase_deg[k] - phase_deg[k - 1])
    return float(10 ** log_f), float(180 + phase)


def gain_margin(frequency, gain_db, phase_deg):
    """Frequency where the loop phase first falls through -180 deg, and the gain below 0 dB there."""
    frequency, gain_db, phase_deg = (np.asarray(x, dtype=float) for x in (frequency, gain_db, phase_deg))
    below = np.nonzero(phase_deg <= -180)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"the loop phase does not fall through -180 deg below {frequency[-1]:.3g} Hz")
    k = below[0]
    fraction = (phase_deg[k - 1] + 180) / (phase_deg[k - 1] - phase_deg[k])
    log_f = np.log10(frequency[k - 1]) + fraction * (np.log10(frequency[k]) - np.log10(frequency[k - 1]))
    gain = gain_db[k - 1] + fraction * (gain_db[k] - gain_db[k - 1])
    return float(10 ** log_f), float(-gain)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return folder


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise SystemExit("SIGNOFF_VDD is not set")
    return float(value)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def first_period_bias(name):
    """Bias nodes at the end of the first full period, and each block's mean supply current over it."""
    vdd = corner_vdd()
    time, osc, *signals = load(os.path.join(run_dir(), f"bias_{name}.txt"), columns=1 + len(BIAS_NODES) + len(BLOCK_SUPPLIES))
    edges = crossings(time, osc, vdd / 2, rising=True)
    if len(edges) < 2:
        raise WaveformError(f"bias_{name}.txt: no full period")
    start, stop = edges[0], edges[1]
    for node, value in zip(BIAS_NODES, signals):
        figure(f"bias_{node}_{name}_v", float(np.interp(stop, time, value)))
    inside = (time >= start) & (time <= stop)
    for block, current in zip(BLOCK_SUPPLIES, signals[len(BIAS_NODES):]):
        mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        figure(f"supply_{block}_{name}_ua", mean * 1e6)


def conversion():
    vdd = corner_vdd()
    time, osc, supply = load(os.path.join(run_dir(), "conversion.txt"), columns=2)
    period = settled_period(time, osc, vdd / 2)
    figure("period_us", period * 1e6)
    figure("supply_power_uw", -average_over_periods(time, osc, supply, vdd / 2) * vdd * 1e6)
    first_period_bias("5p")


def settled_periods(files, vdd, count=2):
    """Settled period of each waveform file, the mean of its last `count` periods, printed in us under its own name."""
    found = []
    for name, file in files:
        time, osc = load(os.path.join(run_dir(), file))
        found.append(settled_period(time, osc, vdd / 2, count=count))
        figure(f"period_{name}_us", found[-1] * 1e6)
    return found


# the linearity bench's cases: the fixture's 0.5 pF per sensor pin, 2 pF per pin, and 1 kOhm in series
LINEARITY_CASES = ["", "pins_", "series_"]


def linearity():
    for case in LINEARITY_CASES:
        files = [(f"{case}{picofarads}p", f"linearity_{case}{picofarads}p.txt") for picofarads in LINEARITY_PF]
        found = settled_periods(files, corner_vdd())
        figure(f"{case}nonlinearity_pct", nonlinearity_pct(LINEARITY_PF, found))
    base = settled_periods([("side_fixture", "linearity_side_fixture.txt")], corner_vdd())[0]
    for side in ["csn", "csp"]:
        period = settled_periods([(f"side_{side}", f"linearity_side_{side}.txt")], corner_vdd())[0]
        figure(f"{side}_load_shift_pct", (period / base - 1) * 100)
    for name in BIAS_CASES:
        first_period_bias(name)


def supply():
    low = settled_periods([("low", "supply_low.txt")], SUPPLY_LOW)[0]
    high = settled_periods([("high", "supply_high.txt")], SUPPLY_HIGH)[0]
    figure("period_change_pct", abs(high - low) / low * 100)


def drift():
    files = [(f"{temp}c".replace("-", "m"), f"drift_{temp}.txt") for temp in DRIFT_TEMPS]
    found = settled_periods(files, corner_vdd())
    figure("drift_ppm_per_c", drift_ppm_per_c(DRIFT_TEMPS, found))


def startup():
    vdd = corner_vdd()
    time, osc = load(os.path.join(run_dir(), "startup.txt"))
    end, settled = startup_time(time, osc, vdd / 2)
    figure("settled_period_us", settled * 1e6)
    figure("startup_us", end * 1e6)


def stability():
    margins, gains = [], []
    for case in STABILITY_CASES:
        frequency, gain_db, phase_deg = load(os.path.join(run_dir(), f"stability_{case}.txt"), columns=2)
        crossover, margin = phase_margin(frequency, gain_db, phase_deg)
        inversion, gain = gain_margin(frequency, gain_db, phase_deg)
        margins.append(margin)
        gains.append(gain)
        branch, level = case.split("_")
        name = f"{BRANCHES[branch]}_{level.replace('.', 'p')}"
        figure(f"phase_margin_{name}_deg", margin)
        figure(f"gain_margin_{name}_db", gain)
        figure(f"crossover_{name}_mhz", crossover / 1e6)
        figure(f"phase_crossover_{name}_mhz", inversion / 1e6)
        figure(f"loop_gain_{name}_db", gain_db[0])
    figure("phase_margin_deg", min(margins))
    figure("gain_margin_db", min(gains))
    sensor_a = min(margins[STABILITY_CASES.index(f"0_{level}")] for level in LEVELS)
    for sweep in PIN_SWEEPS:
        pin_sweep(sweep, sensor_a)


def pin_sweep(sweep, first):
    """Least margin over the levels at each capacitance of one pin sweep, and the largest for 55 and 60 deg.

    first is the least margin with the fixture's own pin, from the branch cases.
    """
    least = [first]
    for picofarads in PIN_PF[1:]:
        found = []
        for level in LEVELS:
            frequency, gain_db, phase_deg = load(os.path.join(run_dir(), f"stability_{sweep}_{picofarads:g}p_{level}.txt"), columns=2)
            found.append(phase_margin(frequency, gain_db, phase_deg)[1])
        least.append(min(found))
        figure(f"{sweep}_{picofarads:g}p_phase_margin_deg".replace(".", "p"), least[-1])
    # A loop already under the margin at the fixture's own pin gives no figure, and its row then has no
    # value, while the phase-margin rows above still stand.
    for margin in PIN_MARGINS:
        try:
            figure(f"{sweep}_largest_pf_for_{margin}_deg", largest_capacitance(PIN_PF, least, margin))
        except ValueError as error:
            print(f"no {sweep}_largest_pf_for_{margin}_deg: {error}", file=sys.stderr)


def differential():
    vdd = corner_vdd()
    r1, r2 = settled_periods([("r1", "differential_r1.txt"), ("r2", "differential_r2.txt")], vdd, DIFFERENTIAL_PERIODS)
    figure("offset_us", model.offset(r1, r2) * 1e6)
    errors = []
    for capacitance_a, capacitance_b in DIFFERENTIAL_PAIRS:
        name = f"{capacitance_a:g}_{capacitance_b:g}".replace(".", "p")
        a, b = settled_periods([(f"a_{name}", f"differential_{capacitance_a:g}_0.txt"),
                                (f"b_{name}", f"differential_{capacitance_a:g}_1.txt")], vdd, DIFFERENTIAL_PERIODS)
        reading = model.differential(a, b, r1, r2)
        exact = (capacitance_a - capacitance_b) / (capacitance_a + capacitance_b)
        figure(f"d_{name}", reading)
        figure(f"d_error_{name}", reading - exact)
        errors.append(abs(reading - exact))
        if capacitance_a == capacitance_b:
            figure("zero", abs(reading))
    figure("error", max(errors))


def ratiometric():
    vdd = corner_vdd()
    readings, sensor = [], []
    for temp in DRIFT_TEMPS:
        name = f"{temp}c".replace("-", "m")
        a, r1, r2 = settled_periods([(f"{branch}_{name}", f"ratiometric_{temp}_{branch}.txt")
                                     for branch in ["a", "r1", "r2"]], vdd, DIFFERENTIAL_PERIODS)
        sensor.append(a)
        readings.append(1e12 * model.ratiometric(a, r1, r2))
        figure(f"reading_{name}_pf", readings[-1])
    # a deck that lost its temperature gives equal periods and a drift of zero
    if max(sensor) - min(sensor) < 1e-6 * min(sensor):
        raise WaveformError("sensor A's period is the same at every temperature")
    figure("raw_drift_ppm_per_c", drift_ppm_per_c(DRIFT_TEMPS, sensor))
    figure("drift_ppm_per_c", drift_ppm_per_c(DRIFT_TEMPS, readings))
    print("note: the kit's MIM model has no temperature coefficient, so drift_ppm_per_c leaves out the "
          "reference's own drift", file=sys.stderr)


# a period counts as settled within this fraction of the last whole period before the next change
SELECT_SETTLED_WITHIN = 5e-4


def periods_to_settle(edges, change, end, within=SELECT_SETTLED_WITHIN, settled_count=3):
    """Periods from the one holding the select change to the last one outside `within` of the settled period.

    The settled period is the mean of the last `settled_count` whole periods before `end`. A period that
    holds the change counts as the first, so a reading that discards two periods needs a figure of 2 or less.
    """
    edges = np.asarray(edges, dtype=float)
    starts, stops = edges[:-1], edges[1:]
    after = (stops > change) & (stops <= end)
    if np.count_nonzero(after) < settled_count + 2:
        raise WaveformError(f"{np.count_nonzero(after)} periods between the change at {change:.4g} s and {end:.4g} s")
    durations = (stops - starts)[after]
    settled = np.mean(durations[-settled_count:])
    outside = np.nonzero(np.abs(durations / settled - 1) > within)[0]
    if outside.size and outside[-1] >= durations.size - settled_count:
        raise WaveformError("the period is still moving at the end of its segment")
    return int(outside[-1] + 1) if outside.size else 0


def select_change():
    vdd = corner_vdd()
    time, osc, bsel, refsel = load(os.path.join(run_dir(), "select_change.txt"), columns=3)
    edges = crossings(time, osc, vdd / 2, rising=True)
    changes = []
    for name, select in [("bsel", bsel), ("refsel", refsel)]:
        found = crossings(time, select, vdd / 2, rising=True)
        if found.size != 1:
            raise WaveformError(f"{name} rises {found.size} times, once expected")
        changes.append(found[0])
    ends = changes[1:] + [time[-1]]
    counts = []
    for name, change, end in zip(["bsel", "refsel"], changes, ends):
        counts.append(periods_to_settle(edges, change, end))
        figure(f"periods_to_settle_{name}", counts[-1])
    figure("periods_to_settle", max(counts))


def largest_capacitance(capacitance, margin, wanted):
    """Capacitance at which the least phase margin first falls to `wanted`, interpolated."""
    if margin[0] < wanted:
        raise ValueError(f"phase margin {margin[0]:.1f} deg under {wanted} deg already at {capacitance[0]} pF")
    for k in range(1, len(capacitance)):
        if margin[k] < wanted:
            fraction = (margin[k - 1] - wanted) / (margin[k - 1] - margin[k])
            return capacitance[k - 1] + fraction * (capacitance[k] - capacitance[k - 1])
    raise ValueError(f"phase margin still {margin[-1]:.1f} deg at {capacitance[-1]} pF, above {wanted} deg")


STEPS = {"conversion": conversion, "linearity": linearity, "supply": supply, "drift": drift, "startup": startup,
         "stability": stability, "differential": differential,
         "ratiometric": ratiometric, "select_change": select_change}


def main(argv):
    if len(argv) != 1 or argv[0] not in STEPS:
        raise SystemExit(f"usage: python3 -m capfreq.post {{{','.join(STEPS)}}}")
    try:
        STEPS[argv[0]]()
    except (WaveformError, ValueError) as error:
        raise SystemExit(f"{argv[0]}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
