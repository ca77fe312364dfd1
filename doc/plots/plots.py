"""Makes the datasheet's PNG plots in this folder (`make plots`): the benches are rerun with signoff sim
under build/plots, and the drawn blocks' GDS under build/layout is rendered with KLayout (alone with the
argument layouts). The PNG files beside this script are its output."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from capfreq.period import load, settled_period  # noqa: E402
from capfreq.model import differential as differential_reading  # noqa: E402
from capfreq.post import DIFFERENTIAL_PAIRS, DIFFERENTIAL_PERIODS, DRIFT_TEMPS, LINEARITY_PF  # noqa: E402

HERE = Path(__file__).resolve().parent
WORK = ROOT / "build" / "plots"
CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
DRAWN = ["bias_mirror", "integrator_amp", "comparator", "threshold_ladder", "steering", "cap_mux"]
RUNS = [("linearity", corner, []) for corner in CORNERS] + \
       [("startup", corner, []) for corner in CORNERS] + \
       [("drift", "tt", []), ("stability", "tt", ["--at", "cfb=2e-12,1e-11"])]
DIFFERENTIAL_RUNS = [("differential", corner, ()) for corner in CORNERS] + [("differential", "tt", ("--at", "cpin=2e-12"))]


def simulate(run):
    bench, corner, extra = run
    out = WORK / f"{bench}_{corner}{'_' + extra[-1] if extra else ''}"
    command = ["signoff", "sim", "signoff/capfreq.toml", bench, "--corner", corner, "--samples", "0",
               "--out", str(out)] + list(extra)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # The 2 pF pin case misses the differential row by design, and signoff sim then exits 1; any other
    # line than a met or missed row still fails the plot.
    rows = [line for line in result.stdout.splitlines() if line.startswith("row ")]
    expected_miss = "cpin=2e-12" in extra and rows and all(", met" in line or ", missed" in line for line in rows)
    if result.returncode and not expected_miss:
        raise SystemExit(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return out / "spec" / bench


def style(axis, xlabel, ylabel):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.3)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(HERE / name, dpi=90)
    plt.close(figure)


def linearity(folders):
    figure, (line, residual) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner, vdd in CORNERS.items():
        periods = [settled_period(*load(folders[("linearity", corner)] / corner / f"linearity_{pf}p.txt"), vdd / 2)
                   for pf in LINEARITY_PF]
        periods = np.array(periods) * 1e6
        slope, offset = np.polyfit(LINEARITY_PF, periods, 1)
        line.plot(LINEARITY_PF, periods, "o", label=f"{corner}: {slope:.4f} us/pF + {offset * 1e3:.0f} ns")
        span = periods[-1] - periods[0]
        residual.plot(LINEARITY_PF, (periods - (slope * np.array(LINEARITY_PF) + offset)) / span * 100, "o-",
                      label=corner)
    fit = np.linspace(2, 10, 2)
    line.plot(fit, 0.6 * fit, "k--", linewidth=0.8, label="ideal 0.6 us/pF")
    style(line, "sensor capacitance (pF)", "period (us)")
    line.legend(fontsize=7)
    style(residual, "sensor capacitance (pF)", "deviation from the best-fit line (% FS)")
    residual.legend(fontsize=7)
    save(figure, "period_and_nonlinearity.png")


def drift(folder):
    periods = [settled_period(*load(folder / "tt" / f"drift_{temp}.txt"), 0.9) for temp in DRIFT_TEMPS]
    periods = np.array(periods)
    reference = periods[DRIFT_TEMPS.index(27)]
    figure, axis = plt.subplots(figsize=(4.6, 3.4))
    axis.plot(DRIFT_TEMPS, (periods / reference - 1) * 1e6, "o-")
    style(axis, "temperature (C)", "period change from 27 C (ppm)")
    axis.set_title("5 pF, tt, 1.8 V, extracted core", fontsize=9)
    save(figure, "drift.png")


def bode(folder):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5.4, 4.6), sharex=True)
    for case, name in (("tt_cfb_2e-12", "2 pF"), ("tt_cfb_1e-11", "10 pF")):
        frequency, gain_db, phase_deg = load(folder / case / "stability_0_0.6.txt", columns=2)
        gain.semilogx(frequency, gain_db, label=f"{name}, sensor A selected, AOUT at 0.6 V")
        phase.semilogx(frequency, phase_deg, label=name)
    gain.axhline(0, color="k", linewidth=0.6)
    phase.axhline(-180, color="k", linewidth=0.6)
    style(gain, "", "loop gain (dB)")
    style(phase, "frequency (Hz)", "loop phase (deg)")
    gain.legend(fontsize=7)
    gain.set_title("integrator loop, tt, double injection", fontsize=9)
    save(figure, "loop_bode.png")


def startup(folders):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for offset, (corner, vdd) in enumerate(CORNERS.items()):
        time, osc = load(folders[("startup", corner)] / corner / "startup.txt")
        axis.plot(time * 1e6, osc + 2.2 * offset, linewidth=0.7, label=corner)
    style(axis, "time from the start of the supply ramp (us)", "OSC (V), offset by corner")
    axis.legend(fontsize=7, loc="upper right")
    save(figure, "startup.png")


LAYOUT_SCRIPT = """
import pya
view = pya.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(target, 900, 600)
"""


def differential(folders):
    figure, axis = plt.subplots(figsize=(5.2, 3.6))
    for (bench, corner, extra), folder in folders.items():
        vdd = CORNERS[corner]
        run = folder / (f"{corner}_{extra[-1].replace('=', '_')}" if extra else corner)

        def period(name):
            return settled_period(*load(run / f"differential_{name}.txt"), vdd / 2, count=DIFFERENTIAL_PERIODS)

        r1, r2 = period("r1"), period("r2")
        pairs = sorted(DIFFERENTIAL_PAIRS)
        errors = [differential_reading(period(f"{a:g}_0"), period(f"{a:g}_1"), r1, r2) - (a - b) / (a + b)
                  for a, b in pairs]
        label = f"{corner}, 2 pF pins" if extra else f"{corner}, 0.5 pF pins"
        axis.plot([a for a, _ in pairs], np.array(errors) * 1e3, "o-", label=label)
    axis.axhspan(-2, 2, color="green", alpha=0.08, label="row, 0.5 pF pins")
    style(axis, "C_A (pF), with C_B = 10 pF - C_A", "error of D (1e-3)")
    axis.legend(fontsize=7)
    save(figure, "differential_error.png")


def layouts():
    for block in DRAWN:
        gds = ROOT / "build" / "layout" / f"{block}.gds"
        if not gds.exists():
            raise SystemExit(f"{gds} is missing: run make layout first")
        script = WORK / "layout.py"
        script.write_text(LAYOUT_SCRIPT)
        properties = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
        command = ["klayout", "-zz", "-nc", "-rx", "-rd", f"source={gds}", "-rd", f"properties={properties}", "-rd",
                   f"target={HERE / f'layout_{block}.png'}", "-r", str(script)]
        environment = dict(os.environ, KLAYOUT_HOME=str(WORK))
        result = subprocess.run(command, capture_output=True, text=True, env=environment)
        if result.returncode or not (HERE / f"layout_{block}.png").exists():
            raise SystemExit(f"klayout failed on {block}: {result.stderr[-1000:]}")


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    if sys.argv[1:] == ["layouts"]:
        layouts()
        return
    if sys.argv[1:] == ["differential"]:
        with ThreadPoolExecutor(max_workers=4) as pool:
            differential(dict(zip(DIFFERENTIAL_RUNS, pool.map(simulate, DIFFERENTIAL_RUNS))))
        return
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        folders = dict(zip([(bench, corner) for bench, corner, _ in RUNS], pool.map(simulate, RUNS)))
    linearity(folders)
    drift(folders[("drift", "tt")])
    bode(folders[("stability", "tt")])
    startup(folders)
    with ThreadPoolExecutor(max_workers=4) as pool:
        differential(dict(zip(DIFFERENTIAL_RUNS, pool.map(simulate, DIFFERENTIAL_RUNS))))
    layouts()


if __name__ == "__main__":
    main()
