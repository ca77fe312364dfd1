import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def make_dry(*arguments):
    result = subprocess.run(["make", "-n", "-B", *arguments], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def drawn_blocks():
    for line in open(os.path.join(ROOT, "Makefile")):
        if line.startswith("DRAWN :="):
            return line.split(":=")[1].split()
    raise AssertionError("no DRAWN list in the Makefile")


def simulating_targets():
    """Every target whose own recipe calls signoff or the SIM shorthand."""
    targets, current = [], None
    for line in open(os.path.join(ROOT, "Makefile")):
        header = re.match(r"^([\w%$(): .-]+?):(?!=)", line)
        if header and not line.startswith("\t"):
            current = header.group(1).strip()
        elif line.startswith("\t") and current and re.search(r"\$\(SIM\)|signoff (sim|run)", line):
            if current not in targets:
                targets.append(current)
    return targets


def test_the_makefile_has_simulating_targets():
    assert "converter" in simulating_targets()


@pytest.mark.parametrize("target", [t for t in simulating_targets() if "%" not in t and "$" not in t])
def test_every_simulating_target_draws_the_layout_first(target):
    lines = make_dry(target)
    first = next(index for index, line in enumerate(lines) if re.search(r"signoff (sim|run)", line))
    for block in drawn_blocks():
        drawn = [index for index, line in enumerate(lines) if re.search(rf"magic .*layout/{block}\.tcl", line)]
        assert drawn and drawn[0] < first, f"make {target} simulates before it draws {block}"


def test_the_crossing_targets_draw_the_layout_first():
    lines = make_dry("crossings-conversion")
    first = next(index for index, line in enumerate(lines) if "signoff sim" in line)
    assert any("magic" in line for line in lines[:first])
