"""Rules of the hand-written cells that the sign-off configuration of kind models does not check."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["bias_mirror", "integrator_amp", "comparator", "threshold_ladder", "steering", "cap_mux"]
MOSFET = re.compile(r"^(X\S+)\s+(\S+\s+){4}(sky130_fd_pr__\S+)\s+(.*)$", re.I)
KIT_MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__res_high_po",
              "sky130_fd_pr__cap_mim_m3_1"}


def statements(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    joined = re.sub(r"\n\+", " ", text)
    return [line.strip() for line in joined.splitlines() if line.strip() and not line.startswith("*")]


def parameters(text):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", text)}


def sizing_table():
    """Widths by block and device from the generated sizing table."""
    widths, block = {}, None
    for line in (ROOT / "doc" / "sizing.md").read_text().splitlines():
        if line.startswith("## "):
            block = line[3:].strip()
        elif line.startswith("| X") and block:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            widths[(block, cells[0])] = (float(cells[2]), float(cells[3]), "(as " in cells[1])
    return widths


@pytest.mark.parametrize("cell", LEAVES)
def test_only_kit_devices_and_estimated_loads(cell):
    for line in statements(cell):
        word = line.split()[0].lower()
        if word.startswith((".subckt", ".ends")):
            continue
        if word.startswith("x"):
            models = [token for token in line.split() if token.startswith("sky130_fd_pr__")]
            assert models and models[0] in KIT_MODELS, f"{cell}: {line}"
        elif word.startswith("c"):
            assert word.startswith(("cw_", "cp_")), f"{cell}: an ideal capacitor that is no estimated load: {line}"
        else:
            pytest.fail(f"{cell}: not a kit device: {line}")


@pytest.mark.parametrize("cell", LEAVES)
def test_mosfets_carry_junctions_and_no_multiplier(cell):
    for line in statements(cell):
        match = MOSFET.match(line)
        if not match or "fet" not in match.group(3):
            continue
        values = parameters(match.group(4))
        for key in ("l", "w", "ad", "as", "pd", "ps"):
            assert key in values, f"{cell}: {match.group(1)} has no {key}"
        assert "m" not in values and "mult" not in values, f"{cell}: {match.group(1)} has a multiplier"


def test_no_multiplier_on_own_subcircuits():
    for path in list((ROOT / "cells").glob("*.spice")) + list((ROOT / "benches").glob("*.sp")):
        for line in path.read_text().splitlines():
            if line.lower().startswith("x"):
                assert not re.search(r"\bm\s*=", line, re.I), f"{path.name}: {line}"


@pytest.mark.parametrize("cell", LEAVES)
def test_widths_are_the_sizing_run(cell):
    table = sizing_table()
    rows = {name: size for (block, name), size in table.items() if block == cell}
    # a checking row (as X) may name a second operating point rather than an instance
    assert rows, f"no sizing rows for {cell}"
    found = {}
    for line in statements(cell):
        match = MOSFET.match(line)
        if match and "fet" in match.group(3):
            values = parameters(match.group(4))
            found[match.group(1)] = (float(values["l"]), float(values["w"]))
    for name, (length, width, checking) in rows.items():
        if checking and name not in found:
            continue
        assert name in found, f"{cell}: {name} of the sizing table is not in the cell"
        assert found[name] == pytest.approx((length, width)), f"{cell}: {name}"
