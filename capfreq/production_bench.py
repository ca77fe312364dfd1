"""Production bench: the converter on its on-chip reference with the test logic in d_cosim."""

import re
import subprocess
from pathlib import Path

import numpy as np

from .model_bench import BenchError, environment, simulate, write_sources, write_top
from .period import WaveformError, crossings, load

ROOT = Path(__file__).resolve().parent.parent
PERIODS = 16
CLOCK = 100e-9
NOMINAL_COUNT = 480
TYPICAL_WITHIN = 0.03

# the datasheet's window for the on-chip reference, from the corner spread of the MIM
WINDOW_LOW, WINDOW_HIGH = 420, 570
WIDTH = 18

# Icarus cannot step back when ngspice rejects a time step, so its shim reports the logic running a
# few picoseconds ahead. Against a 100 ns clock with 1 ns edges that is harmless up to this bound.
REVERSAL = r"time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI"
REVERSAL_LIMIT = 50e-12


def write_window(folder, vdd):
    lines = []
    for name, value in (("wl", WINDOW_LOW), ("wh", WINDOW_HIGH)):
        for bit in range(WIDTH):
            level = vdd if value >> bit & 1 else 0
            lines.append(f"V{name}{bit} {name}{bit} 0 {level}")
    (folder / "window.spice").write_text("* window pins, driven as constants\n" + "\n".join(lines) + "\n")


def build_logic(folder):
    command = ["iverilog", "-g2012", "-o", "capfreq_test_cosim.vvp", "-s", "capfreq_test_cosim",
               str(ROOT / "rtl" / "capfreq_test.sv"), str(ROOT / "tb" / "capfreq_test_cosim.sv")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise BenchError(f"iverilog: {result.stderr.strip()}")


def analyse(folder, vdd):
    columns = 4 + WIDTH
    try:
        data = load(folder / "production.txt", columns=columns)
    except WaveformError as error:
        raise BenchError(str(error)) from error
    time, osc, done, passed, gate = data[:5]
    bits = data[5:]
    level = vdd / 2

    done_at = crossings(time, done, level, rising=True)
    if done_at.size == 0:
        raise BenchError("done never rose")
    at_done = np.searchsorted(time, done_at[0] + 50e-9)
    if at_done >= time.size:
        raise BenchError("the run ends before the outputs settle after done")
    count = sum(1 << (WIDTH - 1 - k) for k, bit in enumerate(bits) if bit[at_done] > level)
    passing = passed[at_done] > level

    # the 16 periods from the oscillator edge that opened the gate, measured on OSC itself
    opened = crossings(time, gate, level, rising=True)
    edges = crossings(time, osc, level, rising=True)
    if opened.size == 0:
        raise BenchError("the gate never opened")
    first = np.searchsorted(edges, opened[0] - 5e-9)
    if first >= edges.size or edges[first] > opened[0] or edges[first] < opened[0] - 5e-9:
        raise BenchError("no oscillator edge opens the gate")
    if first + PERIODS >= edges.size:
        raise BenchError("the run ends before 16 periods after the gate opened")
    span = edges[first + PERIODS] - edges[first]
    reference = span / CLOCK
    return count, passing, done_at[0], reference, span / PERIODS


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    write_sources(folder)
    write_top(folder)
    write_window(folder, vdd)
    build_logic(folder)
    simulate(folder, ROOT / "benches" / "production.sp", [], tolerated=REVERSAL)
    reversals = [float(ahead) - float(behind)
                 for ahead, behind in re.findall(REVERSAL, (folder / "production.log").read_text())]
    largest = max(reversals, default=0.0)
    if largest > REVERSAL_LIMIT:
        raise BenchError(f"the logic ran {largest * 1e12:.0f} ps ahead of ngspice")
    count, passing, done_at, reference, period = analyse(folder, vdd)

    print(f"count_error = {abs(count - reference):.4g}")
    print(f"count = {count}")
    print(f"reference_count = {reference:.6g}")
    print(f"pass = {int(passing)}")
    print(f"done_us = {done_at * 1e6:.6g}")
    print(f"period_us = {period * 1e6:.6g}")
    print(f"time_reversals = {len(reversals)}")
    print(f"largest_reversal_ps = {largest * 1e12:.3g}")
    print(f"window_low = {WINDOW_LOW}")
    print(f"window_high = {WINDOW_HIGH}")

    if not passing:
        raise BenchError(f"pass is low with count {count} against the window {WINDOW_LOW} to {WINDOW_HIGH}")
    if corner == "tt" and abs(count - NOMINAL_COUNT) > TYPICAL_WITHIN * NOMINAL_COUNT:
        raise BenchError(f"count {count} at tt is more than 3% from {NOMINAL_COUNT}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        raise SystemExit(f"production: {error}")
