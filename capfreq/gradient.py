"""Matched blocks under a linear threshold gradient taken from the drawn positions.

Every drawn transistor gets a DC source of g times its position in series with its gate, so that
its threshold magnitude rises by g per um along x (then y). Each direction is run at +g and -g and
half the difference is taken, so the even terms (the systematic offset, the square-law term) drop
out. The 52b050d arrangement is redrawn from that commit's block scripts with the present
wiring procedures, which draw every old call as they did then.
"""

import os
import re
import shutil
import subprocess
import sys

from capfreq.sizing.core import KIT_LIB

BLOCKS = ("bias_mirror", "integrator_amp", "comparator")
BEFORE = "52b050d"
GRADIENT = 1e-5  # V/um, 10 mV/mm
MAGIC_RC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
WORK = os.path.join("build", "gradient")

MIRROR_BENCH = """\
Bias mirror outputs at 0.6 V
.lib {lib} tt
.include {cell}
Vdd vdd 0 1.8
Iref 0 iref 2u
Vup iup 0 0.6
Vdn idn 0 0.6
XDAMP damp damp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vamp damp ib_amp 0
XDCMP dcmp dcmp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vcmp dcmp ib_cmp 0
XDUT vdd 0 iref iup idn ib_amp ib_cmp bias_mirror
.control
set num_threads=1
option reltol=1e-7 abstol=1e-16 vntol=1e-10
op
let iup = i(vup)
let idn = -i(vdn)
let ib_amp = i(vamp)
let ib_cmp = i(vcmp)
echo "result iup $&iup"
echo "result idn $&idn"
echo "result ib_amp $&ib_amp"
echo "result ib_cmp $&ib_cmp"
.endc
.end
"""

# unity-gain follower: OUT minus INP is the input offset
AMP_BENCH = """\
Amplifier offset as a follower at 0.6 V
.lib {lib} tt
.include {cell}
Vdd vdd 0 1.8
Vin inp 0 0.6
Iib ib 0 2u
XDUT vdd 0 inp out out ib integrator_amp
.control
set num_threads=1
option reltol=1e-7 abstol=1e-16 vntol=1e-10
op
let offset = v(out) - v(inp)
echo "result offset $&offset"
.endc
.end
"""

# trip point of INP about INN at each threshold, OUT at half supply
COMPARATOR_BENCH = """\
Comparator offset at the 0.9 V and 0.3 V thresholds
.lib {lib} tt
.include {cell}
.param threshold=0.9
Vdd vdd 0 1.8
Vinn inn 0 {{threshold}}
Vinp inp 0 0
Iib ib 0 2u
XDUT vdd 0 inp inn ib out outb comparator
Vhalf half 0 0.9
.control
set num_threads=1
foreach level 0.9 0.3
  alterparam threshold = $level
  reset
  let low = $level - 0.02
  let high = $level + 0.02
  dc vinp $&low $&high 2u
  meas dc trip when v(out)=v(half) cross=1
  let offset = trip - $level
  echo "result offset_$level $&offset"
end
.endc
.end
"""

BENCHES = {"bias_mirror": MIRROR_BENCH, "integrator_amp": AMP_BENCH, "comparator": COMPARATOR_BENCH}


def read_positions(path):
    parts = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 7:
                raise ValueError(f"{path}: unparsed line {line!r}")
            name, model = fields[0], fields[1]
            w, l, nf, x, y = (float(value) for value in fields[2:])
            parts.append(dict(name=name, model=model, w=w, l=l, nf=int(nf), x=x, y=y))
    if not parts:
        raise ValueError(f"{path}: no positions")
    return parts


def read_cell(path):
    """The subcircuit's lines and its MOS instances by name."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    devices = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and len(fields) > 5 and "fet" in fields[5]:
            params = dict(field.split("=", 1) for field in fields[6:])
            devices[fields[0]] = dict(index=index, nodes=fields[1:5], model=fields[5], params=params)
    return lines, devices


def owners(name, devices):
    """The schematic devices that a drawn part stands for; empty for a dummy."""
    if name in devices:
        return [name]
    stem = re.sub(r"_\d+$", "", name)
    if stem != name and stem in devices:
        return [stem]
    if name[:-1] in devices and name[-1].isupper():
        return [name[:-1]]
    group = [device for device in devices if re.fullmatch(re.escape(name) + r"[A-Z]", device)]
    if group:
        return group
    if name.startswith("XDUM") or re.fullmatch(r"D[NP]?\d*\w*", name):
        return []
    raise ValueError(f"drawn device {name} matches no schematic device")


def assign(parts, devices):
    """Each schematic MOS device's drawn parts, their widths checked against the schematic."""
    drawn = {name: [] for name in devices}
    for part in parts:
        if "fet" not in part["model"]:
            continue
        for owner in owners(part["name"], devices):
            drawn[owner].append(part)
    for name, pieces in drawn.items():
        if not pieces:
            raise ValueError(f"schematic device {name} is not in the drawn positions")
        width = float(devices[name]["params"]["W"])
        total = sum(piece["w"] * piece["nf"] for piece in pieces)
        if len(pieces) > 1 and abs(total / width - 1) > 0.01:
            raise ValueError(f"{name}: drawn parts sum to W = {total:.3f} against {width}")
    return drawn


def gradient_cell(lines, devices, drawn, centre, gx, gy):
    """The subcircuit with each device split into its drawn parts, each behind its gate source."""
    out = list(lines)
    for name, device in devices.items():
        drain, gate, source, bulk = device["nodes"]
        params = device["params"]
        width = float(params["W"])
        pieces = drawn[name]
        # one part carries the whole device, several split it by their drawn widths
        widths = [piece["w"] * piece["nf"] for piece in pieces] if len(pieces) > 1 else [width]
        total = sum(widths)
        sign = 1.0 if "nfet" in device["model"] else -1.0
        replacement = []
        for number, (piece, piece_width) in enumerate(zip(pieces, widths)):
            share = piece_width / total
            scaled = dict(params)
            scaled["W"] = f"{width * share:.6g}"
            for key in ("ad", "as", "pd", "ps"):
                if key in scaled:
                    scaled[key] = f"{float(scaled[key]) * share:.6g}"
            node = f"gg_{name}_{number}"
            shift = sign * (gx * (piece["x"] - centre[0]) + gy * (piece["y"] - centre[1]))
            text = " ".join(f"{key}={value}" for key, value in scaled.items())
            replacement.append(f"{name}_{number} {drain} {node} {source} {bulk} {device['model']} {text}")
            replacement.append(f"Vgg_{name}_{number} {gate} {node} {shift:.6e}")
        out[device["index"]] = "\n".join(replacement)
    return "\n".join(out) + "\n"


def run_bench(block, cell_text, folder, tag):
    os.makedirs(folder, exist_ok=True)
    cell = os.path.join(folder, f"{block}_{tag}.spice")
    with open(cell, "w") as handle:
        handle.write(cell_text)
    deck = os.path.join(folder, f"{block}_{tag}.sp")
    with open(deck, "w") as handle:
        handle.write(BENCHES[block].format(lib=KIT_LIB, cell=os.path.abspath(cell)))
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error|failed", output, re.I | re.M):
        raise RuntimeError(f"ngspice failed on {deck}:\n{output[-2000:]}")
    values = {}
    for line in output.splitlines():
        if line.startswith("result "):
            _, key, value = line.split()
            values[key] = float(value)
    if not values:
        raise RuntimeError(f"no results from {deck}")
    return values


def draw_before(block):
    """Positions of the 52b050d arrangement, redrawn under build/gradient/before."""
    folder = os.path.join(WORK, "before")
    os.makedirs(os.path.join(folder, "layout"), exist_ok=True)
    os.makedirs(os.path.join(folder, "build", "layout"), exist_ok=True)
    script = subprocess.run(["git", "show", f"{BEFORE}:layout/{block}.tcl"], capture_output=True, text=True, check=True)
    with open(os.path.join(folder, "layout", f"{block}.tcl"), "w") as handle:
        handle.write(script.stdout)
    shutil.copy(os.path.join("layout", "wiring.tcl"), os.path.join(folder, "layout", "wiring.tcl"))
    positions = os.path.join(folder, "build", "layout", f"{block}.positions")
    if os.path.exists(positions):
        os.remove(positions)
    with open(os.path.join(folder, f"{block}.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGIC_RC, os.path.join("layout", f"{block}.tcl")],
                       stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, cwd=folder, check=True)
    if not os.path.exists(positions):
        raise RuntimeError(f"no positions from the {BEFORE} script of {block}")
    return positions


def sensitivities(block, positions, label):
    lines, devices = read_cell(os.path.join("cells", f"{block}.spice"))
    parts = read_positions(positions)
    drawn = assign(parts, devices)
    placed = [part for part in parts if "fet" in part["model"]]
    centre = ((min(p["x"] for p in placed) + max(p["x"] for p in placed)) / 2,
              (min(p["y"] for p in placed) + max(p["y"] for p in placed)) / 2)
    folder = os.path.join(WORK, label)
    flat = run_bench(block, gradient_cell(lines, devices, drawn, centre, 0.0, 0.0), folder, "flat")
    rows = {}
    for axis, (gx, gy) in (("x", (GRADIENT, 0.0)), ("y", (0.0, GRADIENT))):
        plus = run_bench(block, gradient_cell(lines, devices, drawn, centre, gx, gy), folder, f"{axis}_plus")
        minus = run_bench(block, gradient_cell(lines, devices, drawn, centre, -gx, -gy), folder, f"{axis}_minus")
        rows[axis] = {key: (plus[key] - minus[key]) / 2 for key in flat}
    return flat, rows


def report(block, label, flat, rows):
    for key in flat:
        if block == "bias_mirror":
            # output against the 2 uA reference, in percent
            figures = [100 * rows[axis][key] / 2e-6 for axis in ("x", "y")]
            unit = "% of IREF"
        else:
            figures = [1e3 * rows[axis][key] for axis in ("x", "y")]
            unit = "mV"
        print(f"{block:15s} {label:7s} {key:14s} x {figures[0]:+9.4f}  y {figures[1]:+9.4f}  {unit}")


def main():
    print(f"linear threshold gradient of {GRADIENT * 1e6:.0f} mV/mm at tt, half of (+g) - (-g)")
    status = 0
    for block in BLOCKS:
        for label, positions in (("before", None), ("after", os.path.join("build", "layout", f"{block}.positions"))):
            try:
                if positions is None:
                    positions = draw_before(block)
                flat, rows = sensitivities(block, positions, label)
            except (RuntimeError, ValueError, subprocess.CalledProcessError, OSError) as error:
                print(f"{block} {label}: FAILED: {error}")
                status = 1
                continue
            report(block, label, flat, rows)
    return status


if __name__ == "__main__":
    sys.exit(main())
