"""Model bench: block runs at one corner, the whole converter at 5 pF, and the model between them.

Every deck loads the netlist that signoff gives the command ($SIGNOFF_NETLIST, extracted blocks
included) and, for the converter, the top level's wiring alone, so no block is defined twice.
"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import model
from .period import WaveformError, load, settled_period
from .post import figure

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SENSOR = 5e-12
LINEARITY_PF = [2, 4, 6, 8, 10]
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


def block_runs(folder):
    """Every parameter of the model at this corner, from its own block run."""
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
    amplifier = simulate(folder, DECKS / "amplifier.sp", ["gain", "unity_gain_rad", "parasitic"])

    slopes = {picofarads: current / (picofarads * 1e-12) for picofarads in LINEARITY_PF}
    blocks = model.Blocks(
        tap_high=thresholds["tap_high_v"], tap_low=thresholds["tap_low_v"],
        offset_high=thresholds["trip_high_v"] - thresholds["tap_high_v"],
        offset_low=thresholds["trip_low_v"] - thresholds["tap_low_v"],
        current_up=currents["current_up_a"], current_down=currents["current_down_a"],
        gain=amplifier["gain"], unity_gain_rad=amplifier["unity_gain_rad"], parasitic=amplifier["parasitic"],
        delay_high={slopes[p]: ramps[f"delay_high_ns_{p}"] * 1e-9 for p in LINEARITY_PF},
        delay_low={slopes[p]: ramps[f"delay_low_ns_{p}"] * 1e-9 for p in LINEARITY_PF})
    return blocks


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


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    blocks = block_runs(folder)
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
    figure("parasitic_pf", blocks.parasitic * 1e12)
    figure("delay_high_ns", t_up * 1e9)
    figure("delay_low_ns", t_dn * 1e9)
    figure("charge_term_us", model.charge_term(blocks, SENSOR) * 1e6)
    figure("delay_term_ns", model.delay_term(blocks, SENSOR) * 1e9)
    figure("loop_term_ns", model.loop_term(blocks, SENSOR) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        raise SystemExit(f"model: {error}")
