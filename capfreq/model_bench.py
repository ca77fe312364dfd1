"""Model bench: block runs at one corner, the whole converter at 5 pF, and the model between them.

Every deck loads the netlist that signoff gives the command ($SIGNOFF_NETLIST, extracted blocks
included) and, for the converter, the top level's wiring alone, so no block is defined twice.
"""

import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import model
from .period import WaveformError, load, settled_period
from .post import DIFFERENTIAL_PAIRS, figure

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SENSOR = 5e-12
LINEARITY_PF = [2, 4, 6, 8, 10]
# the lengths of a reading in periods
READING_PERIODS = [16, 4096]
PRODUCTION = ROOT / "benches" / "production.sp"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|error:", re.I)


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def simulate(folder, source, wanted, tolerated=None):
    """Run a copy of one deck in the run folder and return the figures it echoed.

    Any error line fails the run, except those that the pattern `tolerated` matches, which the
    caller judges itself.
    """
    deck = Path(source).name
    (folder / deck).write_text(Path(source).read_text())
    log = folder / f"{Path(deck).stem}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    lines = log.read_text().splitlines()
    errors = [line for line in lines if ERROR.search(line) and "no simulations run" not in line
              and "incomplete or empty netlist" not in line
              and not (tolerated and re.search(tolerated, line))]
    if result.returncode or errors:
        raise BenchError(f"{deck}: ngspice {'exit ' + str(result.returncode) if result.returncode else 'error'}: "
                         + "; ".join(errors[:3]))
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in wanted if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{deck}: no figure for {', '.join(missing)} (see {log})")
    return {name: figures[name] for name in wanted}


def spectrum(folder, name):
    """Frequency and noise density squared from a wrdata file of .noise."""
    try:
        frequency, density = load(folder / name)
    except WaveformError as error:
        raise BenchError(str(error)) from error
    return frequency, density ** 2


def write_sources(folder, parameters=None):
    lines = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    for key, value in (parameters or {}).items():
        lines.append(f".param {key}={value:.9g}")
    (folder / "sources.spice").write_text("\n".join(lines) + "\n")


def write_top(folder):
    """The top level's wiring and the bench sources, for the decks that run the whole converter."""
    (folder / "top.spice").write_text(f".include {ROOT / 'cells' / 'capfreq.spice'}\n"
                                      f".include {ROOT / 'benches' / 'fixture.sp'}\n")


def mux_runs(folder):
    """Cp and the feedback capacitance of each branch, and Cp of the sensors with 2 pF pins, in farads.

    The deck numbers the branches in the order of model.BRANCHES.
    """
    names = [f"{kind}_pf_{index}" for index in range(len(model.BRANCHES)) for kind in ("ground", "feedback")]
    names += ["ground_2pf_pins_pf_0", "ground_2pf_pins_pf_1"]
    plates = simulate(folder, DECKS / "plates.sp", names)

    def branches(kind, count=len(model.BRANCHES)):
        return {model.BRANCHES[index]: plates[f"{kind}_pf_{index}"] * 1e-12 for index in range(count)}

    return branches("ground"), branches("feedback"), branches("ground_2pf_pins", 2)


def block_runs(folder):
    """Every parameter of the model at this corner from its own block run, with the feedback
    capacitance of each branch and Cp of the sensors with 2 pF pins beside them."""
    write_sources(folder)
    write_top(folder)

    currents = simulate(folder, DECKS / "currents.sp", ["current_up_a", "current_down_a"])
    thresholds = simulate(folder, DECKS / "threshold.sp",
                          ["tap_high_v", "trip_high_v", "tap_low_v", "trip_low_v"])
    current = 2 / (1 / currents["current_up_a"] + 1 / currents["current_down_a"])

    write_sources(folder, {"trip_high": thresholds["trip_high_v"], "trip_low": thresholds["trip_low_v"],
                           "current": current})
    names = [f"delay_{side}_ns_{picofarads}" for picofarads in LINEARITY_PF for side in ("high", "low")]
    ramps = simulate(folder, DECKS / "ramps.sp", names)
    write_sources(folder)
    amplifier = simulate(folder, DECKS / "amplifier.sp", ["gain", "unity_gain_rad"])
    plates, feedback, plates_2pf_pins = mux_runs(folder)

    slopes = {picofarads: current / (picofarads * 1e-12) for picofarads in LINEARITY_PF}
    blocks = model.Blocks(
        tap_high=thresholds["tap_high_v"], tap_low=thresholds["tap_low_v"],
        offset_high=thresholds["trip_high_v"] - thresholds["tap_high_v"],
        offset_low=thresholds["trip_low_v"] - thresholds["tap_low_v"],
        current_up=currents["current_up_a"], current_down=currents["current_down_a"],
        gain=amplifier["gain"], unity_gain_rad=amplifier["unity_gain_rad"], parasitic=plates,
        delay_high={slopes[p]: ramps[f"delay_high_ns_{p}"] * 1e-9 for p in LINEARITY_PF},
        delay_low={slopes[p]: ramps[f"delay_low_ns_{p}"] * 1e-9 for p in LINEARITY_PF})
    return blocks, feedback, plates_2pf_pins


def decision_noise(folder, blocks, period):
    """Rms voltage noise at the comparator's decision, from one period's frequency to its delay's.

    Noise slower than a period moves both trip points alike and cancels in the period; the
    comparator integrates what it sees over about its own delay.
    """
    t_up, t_dn = blocks.delays(SENSOR)
    low, high = 1 / period, 1 / (t_up + t_dn)

    def band(name):
        return model.band_variance(*spectrum(folder, name), low, high)

    aout = band("aout_noise.txt")
    comparator = (band("decision_high.txt") + band("decision_low.txt")) / 2
    tap = (band("tap_high.txt") + band("tap_low.txt")) / 2
    return math.sqrt(comparator + aout), math.sqrt(comparator), math.sqrt(aout), math.sqrt(tap)


def transistor_period(folder):
    simulate(folder, DECKS / "converter.sp", [])
    try:
        time, osc = load(folder / "converter.txt")
        return settled_period(time, osc, float(environment("SIGNOFF_VDD")) / 2)
    except WaveformError as error:
        raise BenchError(f"converter.sp: {error}") from error


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip(), re.I)
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1)


def bench_clock():
    """Frequency of the production bench's clock, from the period of its pulse source VCLK."""
    match = re.search(r"^VCLK\s.*?pulse\s*\(([^)]*)\)", PRODUCTION.read_text(), re.I | re.M)
    if not match or len(match.group(1).split()) < 7:
        raise BenchError(f"no pulse source VCLK with a period in {PRODUCTION}")
    return 1 / spice_number(match.group(1).split()[6])


def differential_errors(blocks, feedback):
    """The model's D at each sensor pair, and its error against (C_A - C_B) / (C_A + C_B).

    Each sensor carries its branch's capacitance to AOUT beyond the 5 pF sensor of the mux run, and
    the references their capacitance from that run, so a corner's MIM and any mismatch of the
    references' ratio enter as drawn.
    """
    readings = {}
    for a_pf, b_pf in DIFFERENTIAL_PAIRS:
        sensor_a = a_pf * 1e-12 + feedback["a"] - SENSOR
        sensor_b = b_pf * 1e-12 + feedback["b"] - SENSOR
        d = model.predicted_differential(blocks, sensor_a, sensor_b, feedback["r1"], feedback["r2"])
        readings[(a_pf, b_pf)] = d, d - (a_pf - b_pf) / (a_pf + b_pf)
    return readings


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    clock = bench_clock()
    blocks, feedback, plates_2pf_pins = block_runs(folder)
    measured = transistor_period(folder)
    predicted = model.period(blocks, SENSOR)

    frequency, density_up = spectrum(folder, "noise_up.txt")
    frequency_down, density_down = spectrum(folder, "noise_down.txt")
    if not np.array_equal(frequency, frequency_down):
        raise BenchError("the two current-noise sweeps differ in frequency")
    decision, comparator, aout, tap = decision_noise(folder, blocks, predicted)
    jitter = model.jitter_ppm(blocks, SENSOR, decision, (frequency, density_up, density_down))
    sources_only = model.jitter_ppm(blocks, SENSOR, 0.0, (frequency, density_up, density_down))
    t_up, t_dn = blocks.delays(SENSOR)
    readings = differential_errors(blocks, feedback)
    pins = dataclasses.replace(blocks, parasitic={**blocks.parasitic, **plates_2pf_pins})
    readings_2pf_pins = differential_errors(pins, feedback)
    noise = {periods: model.reading_noise_ppm(blocks, SENSOR, decision, (frequency, density_up, density_down), periods)
             for periods in READING_PERIODS}

    figure("period_error_pct", abs(predicted - measured) / measured * 100)
    figure("transistor_period_us", measured * 1e6)
    figure("model_period_us", predicted * 1e6)
    figure("nonlinearity_pct", model.nonlinearity_pct(blocks, [p * 1e-12 for p in LINEARITY_PF]))
    print("Jitter below is an estimate from .noise: ngspice has no periodic noise analysis.")
    figure("jitter_ppm", jitter)
    figure("jitter_sources_ppm", sources_only)
    figure("decision_noise_uv", decision * 1e6)
    figure("comparator_noise_uv", comparator * 1e6)
    figure("aout_noise_uv", aout * 1e6)
    figure("tap_noise_uv", tap * 1e6)
    figure("swing_mv", blocks.swing * 1e3)
    figure("current_ua", blocks.current * 1e6)
    figure("gain_db", 20 * math.log10(blocks.gain))
    figure("unity_gain_mhz", blocks.unity_gain_rad / 2 / math.pi / 1e6)
    figure("parasitic_pf", blocks.plate("a") * 1e12)
    figure("delay_high_ns", t_up * 1e9)
    figure("delay_low_ns", t_dn * 1e9)
    figure("charge_term_us", model.charge_term(blocks, SENSOR) * 1e6)
    figure("delay_term_ns", model.delay_term(blocks, SENSOR) * 1e9)
    figure("loop_term_ns", model.loop_term(blocks, SENSOR) * 1e9)

    # mux branches
    for branch in model.BRANCHES:
        figure(f"plate_pf_{branch}", blocks.plate(branch) * 1e12)
    for branch in plates_2pf_pins:
        figure(f"plate_pf_{branch}_2pf_pins", plates_2pf_pins[branch] * 1e12)
    figure("feedback_pf_r1", feedback["r1"] * 1e12)
    figure("feedback_pf_r2", feedback["r2"] * 1e12)
    figure("reference_ratio", feedback["r1"] / feedback["r2"])
    figure("sensor_coupling_mismatch_ff", abs(feedback["a"] - feedback["b"]) * 1e15)

    # differential reading; the zero is printed as a magnitude
    figure("differential_d_2_8", readings[(2, 8)][0])
    figure("differential_d_5_5", abs(readings[(5, 5)][0]))
    figure("differential_error_max", max(abs(error) for _, error in readings.values()))
    figure("differential_error_max_2pf_pins", max(abs(error) for _, error in readings_2pf_pins.values()))

    print(f"Reading noise below is an estimate at 5 pF; count steps at the production clock of {clock / 1e6:.6g} MHz.")
    for periods in READING_PERIODS:
        figure(f"reading_noise_ppm_{periods}", noise[periods])
        figure(f"count_step_ppm_{periods}", 1e6 / (periods * measured * clock))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        raise SystemExit(f"model: {error}")
