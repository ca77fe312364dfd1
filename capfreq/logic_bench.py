"""Test-logic benches in Icarus: the self-checking bench around the model period, and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import model

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "capfreq_test.sv"
BENCHES = {
    "logic": ("capfreq_test_tb", ROOT / "tb" / "capfreq_test_tb.sv", "failures"),
    "reset": ("capfreq_test_reset_tb", ROOT / "tb" / "capfreq_test_reset_tb.sv", "unknown_outputs"),
}
SENSOR = 5e-12


class LogError(ValueError):
    """A run log that does not give the bench's figures."""


def run(command, folder, log):
    with open(folder / log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (folder / log).read_text()
    if result.returncode:
        raise SystemExit(f"{command[0]} exited {result.returncode}:\n{text[-2000:]}")
    return text


def read_figures(text, figure, counted):
    """The bench's figure and, where counted, its check count, each from exactly one line of the log.

    A bench that stops early prints neither, and a log whose misses do not add up to the failures
    has lost a line, so both fail here.
    """
    found = {}
    for name in [figure] + (["checks"] if counted else []):
        values = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(values) != 1:
            raise LogError(f"the bench printed {len(values)} lines of {name}")
        found[name] = int(values[0])
    misses = [line for line in text.splitlines() if line.startswith("miss:")]
    if counted and len(misses) != found[figure]:
        raise LogError(f"the bench printed {len(misses)} misses and {figure} = {found[figure]}")
    return found, misses


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m capfreq.logic_bench {{{','.join(BENCHES)}}}")
    top, bench, figure = BENCHES[argv[0]]
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    compile_command = ["iverilog", "-g2012", "-Wall", "-o", f"{top}.vvp", "-s", top]
    if argv[0] == "logic":
        nominal_ns = model.period(model.nominal(), SENSOR) * 1e9
        print(f"nominal_period_ns = {nominal_ns:.6g}")
        compile_command.append(f"-P{top}.NOMINAL_NS={nominal_ns:.6f}")
    run(compile_command + [str(RTL), str(bench)], folder, "compile.log")
    text = run(["vvp", "-n", f"{top}.vvp"], folder, "run.log")

    try:
        found, misses = read_figures(text, figure, counted=argv[0] == "logic")
    except LogError as error:
        raise SystemExit(f"{bench.name}: {error}; see {folder / 'run.log'}") from None
    for line in misses:
        print(line)
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
