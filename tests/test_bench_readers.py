"""Readers of the production, logic and flow benches on inputs with a known answer, and on broken ones."""

import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from capfreq import logic_bench, production_bench
from capfreq.model_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8


def load_flow_runner():
    spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_production(folder, period=3e-6, count=480, gate_edge=4, done_at=60e-6, stop=80e-6, high=0.55,
                     width=18):
    """A production waveform: OSC with unequal phases, the gate opening on one of its rising edges."""
    step = 1e-9
    time = np.arange(0, stop, step)
    phase = np.mod(time, period)
    osc = np.where(phase < high * period, VDD, 0.0)
    osc[0] = 0.0
    opened = gate_edge * period
    gate = np.where((time >= opened + 2e-10) & (time < opened + 16 * period), VDD, 0.0)
    done = np.where(time >= done_at, VDD, 0.0)
    passed = done.copy()
    bits = [np.where(time >= done_at, VDD * (count >> (width - 1 - k) & 1), 0.0) for k in range(width)]
    np.savetxt(folder / "production.txt", np.column_stack([time, osc, done, passed, gate] + bits))


@pytest.mark.parametrize("high", [0.3, 0.7])
def test_production_count_against_sixteen_periods(tmp_path, high):
    write_production(tmp_path, high=high)
    count, passing, done_at, reference, period = production_bench.analyse(tmp_path, VDD)
    assert count == 480 and passing
    assert reference == pytest.approx(480, abs=0.01)
    assert period == pytest.approx(3e-6, rel=1e-4)
    assert done_at == pytest.approx(60e-6, abs=2e-9)


def test_production_count_off_by_two_shows(tmp_path):
    write_production(tmp_path, count=240)
    count, _, _, reference, _ = production_bench.analyse(tmp_path, VDD)
    assert abs(count - reference) == pytest.approx(240, abs=0.01)


@pytest.mark.parametrize("count", [0x20000 + 480, 0x3FFFF, 0])
def test_production_reads_eighteen_bits(tmp_path, count):
    write_production(tmp_path, count=count)
    assert production_bench.analyse(tmp_path, VDD)[0] == count


def test_production_eleven_bit_file_fails(tmp_path):
    write_production(tmp_path, width=11)
    with pytest.raises(BenchError, match="columns"):
        production_bench.analyse(tmp_path, VDD)


def test_production_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        production_bench.analyse(tmp_path, VDD)


def test_production_short_line_fails(tmp_path):
    write_production(tmp_path)
    lines = (tmp_path / "production.txt").read_text().splitlines()
    lines[1000] = " ".join(lines[1000].split()[:-1])
    (tmp_path / "production.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        production_bench.analyse(tmp_path, VDD)


def test_production_without_done_fails(tmp_path):
    write_production(tmp_path, done_at=1.0)
    with pytest.raises(BenchError, match="done never rose"):
        production_bench.analyse(tmp_path, VDD)


def test_production_run_cut_short_fails(tmp_path):
    write_production(tmp_path, done_at=40e-6, stop=45e-6)
    with pytest.raises(BenchError):
        production_bench.analyse(tmp_path, VDD)


def test_production_garbled_file_fails(tmp_path):
    (tmp_path / "production.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(BenchError):
        production_bench.analyse(tmp_path, VDD)


LOGIC_LOG = """window = 465 to 495 at 16 periods, 119193 to 126567 at 4096, nominal count 480 and 122880
miss: plus_10pct (pass 1, count 528)
miss: count_at_both_bounds (pass 0, count 480)
checks = 149
failures = 2
"""


def test_logic_figures_and_misses():
    found, misses = logic_bench.read_figures(LOGIC_LOG, "failures", counted=True)
    assert found == {"failures": 2, "checks": 149}
    assert misses == ["miss: plus_10pct (pass 1, count 528)", "miss: count_at_both_bounds (pass 0, count 480)"]


def test_logic_reset_figure():
    found, misses = logic_bench.read_figures("unknown before reset = 3\nunknown_outputs = 0\n", "unknown_outputs",
                                             counted=False)
    assert found == {"unknown_outputs": 0} and misses == []


@pytest.mark.parametrize("text", [
    LOGIC_LOG.replace("failures = 2\n", ""),
    LOGIC_LOG.replace("checks = 149\n", ""),
    LOGIC_LOG.replace("failures = 2", "failures = two"),
    LOGIC_LOG + "failures = 0\n",
    LOGIC_LOG.replace("miss: plus_10pct (pass 1, count 528)\n", ""),
    "",
])
def test_logic_broken_log_fails(text):
    with pytest.raises(logic_bench.LogError):
        logic_bench.read_figures(text, "failures", counted=True)


def write_flow(folder, slacks, violations=0):
    reports = folder / load_flow_runner().REPORTS
    logs = folder / load_flow_runner().LOGS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corner_slacks.rpt").write_text(slacks)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))


def test_flow_slacks_by_corner(tmp_path):
    write_flow(tmp_path, "setup slow 1.5\nhold slow 0.25\nsetup fast -0.5\nhold fast 0.1\n", violations=3)
    runner = load_flow_runner()
    found = runner.slacks(tmp_path)
    assert found == {("setup", "slow"): 1.5, ("hold", "slow"): 0.25, ("setup", "fast"): -0.5,
                     ("hold", "fast"): 0.1}
    assert runner.route_violations(tmp_path) == 3


@pytest.mark.parametrize("text", ["setup slow 1.5\nhold slow 0.25\nsetup fast 2\n",
                                  "setup slow 1.5\nhold slow n/a\nsetup fast 2\nhold fast 0.1\n", ""])
def test_flow_broken_slack_report_fails(tmp_path, text):
    write_flow(tmp_path, text)
    with pytest.raises(SystemExit):
        load_flow_runner().slacks(tmp_path)


def test_flow_missing_route_metrics_fail(tmp_path):
    with pytest.raises(SystemExit):
        load_flow_runner().route_violations(tmp_path)


def test_flow_area(tmp_path):
    logs = tmp_path / load_flow_runner().LOGS
    logs.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__area__stdcell": 4321.5}))
    assert load_flow_runner().area(tmp_path) == 4321.5


@pytest.mark.parametrize("text", ["{}", "not json", None])
def test_flow_missing_area_fails(tmp_path, text):
    logs = tmp_path / load_flow_runner().LOGS
    logs.mkdir(parents=True)
    if text is not None:
        (logs / "6_report.json").write_text(text)
    with pytest.raises(SystemExit):
        load_flow_runner().area(tmp_path)
