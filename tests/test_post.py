import numpy as np
import pytest

from capfreq.period import WaveformError
from capfreq import post
from capfreq.post import (BIAS_NODES, BLOCK_SUPPLIES, BRANCHES, LEVELS, PIN_PF, PIN_SWEEPS, STABILITY_CASES, conversion,
                          drift_ppm_per_c, gain_margin, largest_capacitance, linearity, main, nonlinearity_pct,
                          phase_margin, stability, startup_time)

from test_period import VDD, square

CAPACITANCE = [2, 4, 6, 8, 10]


def test_straight_line_has_no_nonlinearity():
    period = [0.6 * c + 0.05 for c in CAPACITANCE]
    assert nonlinearity_pct(CAPACITANCE, period) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("index", [0, 2, 4])
def test_nonlinearity_finds_the_worst_point(index):
    period = np.array([0.6 * c for c in CAPACITANCE])
    period[index] += 0.048
    slope, offset = np.polyfit(CAPACITANCE, period, 1)
    worst = np.max(np.abs(period - (slope * np.array(CAPACITANCE) + offset)))
    span = period[-1] - period[0]
    assert nonlinearity_pct(CAPACITANCE, period) == pytest.approx(worst / span * 100, rel=1e-9)
    assert 0.3 < nonlinearity_pct(CAPACITANCE, period) < 1.0


def test_nonlinearity_needs_rising_periods():
    with pytest.raises(ValueError):
        nonlinearity_pct(CAPACITANCE, [5, 4, 3, 2, 1])
    with pytest.raises(ValueError):
        nonlinearity_pct([2, 4], [1.2, 2.4])


@pytest.mark.parametrize("order", [1, -1])
def test_drift_box_method(order):
    temperature = [-40, 0, 27, 55, 85][::order]
    period = np.array([3.000, 3.003, 3.006, 3.009, 3.0225][::order])
    assert drift_ppm_per_c(temperature, period) == pytest.approx(0.0225 / 3.006 / 125 * 1e6, rel=1e-9)


def test_drift_needs_the_reference():
    with pytest.raises(ValueError):
        drift_ppm_per_c([-40, 85], [3.0, 3.1])


def test_startup_after_a_long_first_period():
    time, value = square(3.0e-6, 1.5e-6, cycles=8)
    stretched = np.where(time < 6e-6, time / 2, time - 3e-6)
    end, settled = startup_time(stretched, value, VDD / 2)
    assert settled == pytest.approx(3.0e-6, rel=1e-4)
    assert end == pytest.approx(7.5e-6, rel=1e-3)


def test_startup_of_a_flat_output_fails():
    time = np.linspace(0, 40e-6, 4000)
    with pytest.raises(WaveformError):
        startup_time(time, np.zeros_like(time), VDD / 2)


def two_pole_loop(gain, first_pole, second_pole, third_pole=np.inf):
    frequency = np.logspace(3, 10, 701)
    loop = gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole)
                   * (1 + 1j * frequency / third_pole))
    return frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop))), loop


def test_phase_margin_of_a_two_pole_loop():
    frequency, gain_db, phase_deg, loop = two_pole_loop(1e4, 1e3, 30e6)
    crossover, margin = phase_margin(frequency, gain_db, phase_deg)
    exact = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    assert crossover == pytest.approx(exact, rel=0.02)
    expected = 180 - np.degrees(np.arctan(crossover / 1e3) + np.arctan(crossover / 30e6))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 55 < margin < 75


def test_phase_margin_rejects_an_inverted_loop():
    frequency, gain_db, phase_deg, _ = two_pole_loop(1e4, 1e3, 30e6)
    with pytest.raises(ValueError):
        phase_margin(frequency, gain_db, phase_deg - 180)


def test_phase_margin_needs_a_crossover():
    frequency, gain_db, phase_deg, _ = two_pole_loop(1e4, 1e3, 30e6)
    with pytest.raises(ValueError):
        phase_margin(frequency[:200], gain_db[:200], phase_deg[:200])
    with pytest.raises(ValueError):
        phase_margin(frequency, gain_db - 100, phase_deg)


def test_gain_margin_of_a_three_pole_loop():
    # three equal poles above the dominant one turn the phase through -180 deg where each adds 30 deg
    frequency, gain_db, phase_deg, loop = two_pole_loop(1e4, 1e3, 100e6, 100e6)
    inversion, margin = gain_margin(frequency, gain_db, phase_deg)
    assert inversion == pytest.approx(100e6, rel=0.02)
    assert margin == pytest.approx(-20 * np.log10(abs(1e4 / (1j * 1e5) / (1 + 1j) ** 2)), abs=0.2)


def test_gain_margin_needs_a_phase_inversion():
    frequency, gain_db, phase_deg, _ = two_pole_loop(1e4, 1e3, 30e6)
    with pytest.raises(ValueError):
        gain_margin(frequency, gain_db, phase_deg)


def case_name(case):
    branch, level = case.split("_")
    return f"{BRANCHES[branch]}_{level.replace('.', 'p')}"


@pytest.mark.parametrize("worst", [0, 4, 11])
def test_stability_prints_the_least_margin(tmp_path, monkeypatch, capsys, worst):
    for index, case in enumerate(STABILITY_CASES):
        second = 25e6 if index == worst else 60e6
        third = 200e6 if index == worst else 400e6
        frequency, gain_db, phase_deg, _ = two_pole_loop(1e4, 1e3, second, third)
        np.savetxt(tmp_path / f"stability_{case}.txt", np.column_stack([frequency, gain_db, phase_deg]))
    write_pin_cases(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stability()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    margins = [float(printed[f"phase_margin_{case_name(case)}_deg"]) for case in STABILITY_CASES]
    assert float(printed["phase_margin_deg"]) == pytest.approx(min(margins))
    assert min(margins) == pytest.approx(margins[worst])
    gains = [float(printed[f"gain_margin_{case_name(case)}_db"]) for case in STABILITY_CASES]
    assert float(printed["gain_margin_db"]) == pytest.approx(min(gains))
    assert min(gains) == pytest.approx(gains[worst])


def write_pin_cases(folder, fall=(1.0, 1.0)):
    """Loops whose second pole falls as a pin's capacitance grows, the 0.9 V level the worst.

    fall scales the second pole of each sweep, so the two sweeps can differ."""
    for sweep, scale in zip(PIN_SWEEPS, fall):
        for picofarads in PIN_PF[1:]:
            for level in LEVELS:
                second = scale * 60e6 / picofarads * (0.8 if level == "0.9" else 1.0)
                frequency, gain_db, phase_deg, _ = two_pole_loop(1e4, 1e3, second, 400e6)
                np.savetxt(folder / f"stability_{sweep}_{picofarads:g}p_{level}.txt",
                           np.column_stack([frequency, gain_db, phase_deg]))


def stability_with_pin_cases(folder, monkeypatch, capsys, second_pole, fall=(1.0, 1.0)):
    """Runs the stability post on plain loops with the given second pole and the pin sweeps beside them."""
    for case in STABILITY_CASES:
        frequency, gain_db, phase_deg, _ = two_pole_loop(1e4, 1e3, second_pole, 400e6)
        np.savetxt(folder / f"stability_{case}.txt", np.column_stack([frequency, gain_db, phase_deg]))
    write_pin_cases(folder, fall)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    stability()
    return printed_figures(capsys)


@pytest.mark.parametrize("fall", [(1.0, 0.5), (0.5, 1.0)])
def test_pin_sweeps_give_the_largest_capacitance(tmp_path, monkeypatch, capsys, fall):
    printed = stability_with_pin_cases(tmp_path, monkeypatch, capsys, 120e6, fall)
    for sweep in PIN_SWEEPS:
        least = [printed["phase_margin_deg"]] + [printed[f"{sweep}_{c:g}p_phase_margin_deg".replace(".", "p")]
                                                 for c in PIN_PF[1:]]
        assert all(later < earlier for earlier, later in zip(least, least[1:]))
        for wanted in (55, 60):
            largest = printed[f"{sweep}_largest_pf_for_{wanted}_deg"]
            assert largest == pytest.approx(largest_capacitance(PIN_PF, least, wanted), rel=1e-5)
            k = next(index for index, margin in enumerate(least) if margin < wanted)
            assert PIN_PF[k - 1] <= largest <= PIN_PF[k]
    # the sweep whose pole falls faster gives the smaller capacitance
    smaller = PIN_SWEEPS[fall.index(0.5)]
    larger = PIN_SWEEPS[fall.index(1.0)]
    assert printed[f"{smaller}_largest_pf_for_55_deg"] < printed[f"{larger}_largest_pf_for_55_deg"]


def test_loop_under_the_margin_at_the_pin_keeps_its_phase_margin_rows(tmp_path, monkeypatch, capsys):
    printed = stability_with_pin_cases(tmp_path, monkeypatch, capsys, 5e6)
    assert printed["phase_margin_deg"] < 55
    for sweep in PIN_SWEEPS:
        assert f"{sweep}_largest_pf_for_55_deg" not in printed
        assert f"{sweep}_largest_pf_for_60_deg" not in printed


def test_largest_capacitance_interpolates_and_refuses_out_of_range():
    assert largest_capacitance([1, 2, 3], [70, 60, 50], 55) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        largest_capacitance([1, 2, 3], [50, 45, 40], 55)
    with pytest.raises(ValueError):
        largest_capacitance([1, 2, 3], [70, 65, 60], 55)


def write_bias(folder, name, period):
    """Bias file of a square OSC: IREF rising with time, every block drawing its index in uA."""
    time, value = square(period, period / 2)
    nodes = [0.7 + 1e3 * time] + [0.1 * (k + 1) + 0 * time for k in range(1, len(BIAS_NODES))]
    supplies = [1e-6 * (k + 1) + 0 * time for k in range(len(BLOCK_SUPPLIES))]
    np.savetxt(folder / f"bias_{name}.txt", np.column_stack([time, value] + nodes + supplies))
    edges = [t for t in crossing_times(time, value)]
    return edges[1]


def crossing_times(time, value):
    above = value > VDD / 2
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (VDD / 2 - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])


def check_bias(printed, name, end):
    assert printed[f"bias_iref_{name}_v"] == pytest.approx(0.7 + 1e3 * end, rel=1e-6)
    assert printed[f"bias_{BIAS_NODES[-1]}_{name}_v"] == pytest.approx(0.1 * len(BIAS_NODES))
    for k, block in enumerate(BLOCK_SUPPLIES):
        assert printed[f"supply_{block}_{name}_ua"] == pytest.approx(k + 1, rel=1e-6)


def printed_figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_conversion_figures(tmp_path, monkeypatch, capsys):
    time, value = square(3.0e-6, 1.0e-6)
    supply = np.where(value > VDD / 2, -150e-6, -90e-6)
    np.savetxt(tmp_path / "conversion.txt", np.column_stack([time, value, supply]))
    end = write_bias(tmp_path, "5p", 3.0e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    conversion()
    printed = printed_figures(capsys)
    assert printed["period_us"] == pytest.approx(3.0, rel=1e-4)
    assert printed["supply_power_uw"] == pytest.approx((150 + 2 * 90) / 3 * VDD, rel=2e-3)
    check_bias(printed, "5p", end)


@pytest.mark.parametrize("bent", ["", "pins_", "series_"])
def test_linearity_figures(tmp_path, monkeypatch, capsys, bent):
    # one case bends at 6 pF, the others are straight, so each figure must come from its own files
    for prefix in ["", "pins_", "series_"]:
        for picofarads in CAPACITANCE:
            period = 0.6e-6 * picofarads + (0.012e-6 if picofarads == 6 and prefix == bent else 0)
            time, value = square(period, period / 2)
            np.savetxt(tmp_path / f"linearity_{prefix}{picofarads}p.txt", np.column_stack([time, value]))
    # 1.4% longer with the load on CSN, 0.2% shorter with it on CSP
    for side, stretch in (("fixture", 1.0), ("csn", 1.014), ("csp", 0.998)):
        time, value = square(3.0e-6 * stretch, 1.5e-6 * stretch)
        np.savetxt(tmp_path / f"linearity_side_{side}.txt", np.column_stack([time, value]))
    ends = {name: write_bias(tmp_path, name, 0.6e-6 * float(name[:-1])) for name in ("2p", "10p")}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    linearity()
    printed = printed_figures(capsys)
    assert printed["csn_load_shift_pct"] == pytest.approx(1.4, rel=1e-3)
    assert printed["csp_load_shift_pct"] == pytest.approx(-0.2, rel=1e-2)
    for name, end in ends.items():
        check_bias(printed, name, end)
    assert printed[f"period_{bent}6p_us"] == pytest.approx(3.612, rel=1e-4)
    expected = nonlinearity_pct(CAPACITANCE, [0.6 * c + (0.012 if c == 6 else 0) for c in CAPACITANCE])
    for prefix in ["", "pins_", "series_"]:
        wanted = expected if prefix == bent else 0
        assert printed[f"{prefix}nonlinearity_pct"] == pytest.approx(wanted, rel=1e-3, abs=1e-3)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit):
        main(["linearity"])
    with pytest.raises(SystemExit):
        main(["nosuchbench"])


# the differential mode's benches; the readings themselves are capfreq.model's, tested in test_model

def count(picofarads, per_pf=0.6, offset=0.05):
    return per_pf * picofarads + offset


def write_square(folder, name, period):
    time, value = square(period, period / 2, cycles=6)
    np.savetxt(folder / name, np.column_stack([time, value]))


@pytest.mark.parametrize("lag_ns", [0, 3])
def test_differential_figures(tmp_path, monkeypatch, capsys, lag_ns):
    # the lag lengthens sensor A's period alone, so the error shows at every pair but the zero grows
    write_square(tmp_path, "differential_r1.txt", count(5) * 1e-6)
    write_square(tmp_path, "differential_r2.txt", count(2.5) * 1e-6)
    for a, b in post.DIFFERENTIAL_PAIRS:
        write_square(tmp_path, f"differential_{a:g}_0.txt", count(a) * 1e-6 + lag_ns * 1e-9)
        write_square(tmp_path, f"differential_{a:g}_1.txt", count(b) * 1e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    post.differential()
    printed = printed_figures(capsys)
    assert printed["offset_us"] == pytest.approx(0.05, rel=1e-4)
    assert printed["d_2_8"] == pytest.approx(-0.6 + lag_ns * 1e-3 * 1.6 / 6, abs=1e-5)
    assert printed["zero"] == pytest.approx(lag_ns * 1e-3 / 6, abs=1e-5)
    assert printed["error"] >= printed["zero"] - 1e-9


def test_ratiometric_figures(tmp_path, monkeypatch, capsys):
    # every branch slows by the same factor with temperature, so the reading holds at 5 pF
    for temp in post.DRIFT_TEMPS:
        factor = 1 + 40e-6 * (temp - 27)
        for branch, picofarads in [("a", 5), ("r1", 5), ("r2", 2.5)]:
            write_square(tmp_path, f"ratiometric_{temp}_{branch}.txt", round(count(picofarads) * factor * 1e3) * 1e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    post.ratiometric()
    printed = printed_figures(capsys)
    assert printed["reading_27c_pf"] == pytest.approx(5, rel=1e-6)
    assert printed["drift_ppm_per_c"] < 1
    assert printed["raw_drift_ppm_per_c"] == pytest.approx(40, rel=0.05)


def test_ratiometric_fails_when_the_temperature_is_lost(tmp_path, monkeypatch):
    for temp in post.DRIFT_TEMPS:
        for branch, picofarads in [("a", 5), ("r1", 5), ("r2", 2.5)]:
            write_square(tmp_path, f"ratiometric_{temp}_{branch}.txt", count(picofarads) * 1e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(WaveformError):
        post.ratiometric()


def test_periods_to_settle_counts_from_the_change():
    settled, first = 3.0, 3.3
    durations = [2.0, 2.0, first, 3.01, 3.0004, settled, settled, settled]
    edges = np.concatenate([[0], np.cumsum(durations)])
    # the change falls inside the third period, which is the first counted
    assert post.periods_to_settle(edges, 4.5, edges[-1]) == 2
    assert post.periods_to_settle(edges, 4.5, edges[-1], within=1e-2) == 1
    with pytest.raises(WaveformError):
        post.periods_to_settle(edges, edges[-3], edges[-1])


def test_select_change_figures(tmp_path, monkeypatch, capsys):
    step = 0.1e-9
    periods = [3e-6] * 4 + [5.5e-6, 4.8e-6, 4.8e-6, 4.8e-6, 4.8e-6] + [1.8e-6, 1.551e-6, 1.55e-6, 1.55e-6, 1.55e-6, 1.55e-6]
    edges = np.concatenate([[0], np.cumsum(periods)])
    time = np.arange(0, edges[-1] + 0.5e-6, step)
    phase = np.searchsorted(edges, time, side="right") - 1
    start = edges[np.clip(phase, 0, len(periods) - 1)]
    length = np.array(periods)[np.clip(phase, 0, len(periods) - 1)]
    osc = np.where(time - start < length / 2, VDD, 0.0)
    bsel = np.where(time > 12.2e-6, VDD, 0.0)
    refsel = np.where(time > edges[9] + 0.2e-6, VDD, 0.0)
    np.savetxt(tmp_path / "select_change.txt", np.column_stack([time, osc, bsel, refsel]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    post.select_change()
    printed = printed_figures(capsys)
    assert printed["periods_to_settle_bsel"] == 1
    assert printed["periods_to_settle_refsel"] == 2
    assert printed["periods_to_settle"] == 2


def test_select_change_needs_one_change_a_select(tmp_path, monkeypatch):
    time, osc = square(3e-6, 1.5e-6, cycles=8)
    flat = np.zeros_like(time)
    np.savetxt(tmp_path / "select_change.txt", np.column_stack([time, osc, flat, flat]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(WaveformError):
        post.select_change()
