# labcapfreq

labcapfreq is a capacitance-to-period converter for a humidity and pressure sensor chip on SKY130. It is a
relaxation oscillator whose period tracks a 2 to 10 pF sensing capacitor. The sensor is the feedback capacitor
of an integrator that is ramped by 2 uA between thresholds at 0.3 and 0.9 V, so the period is 0.6 us/pF
(3.0 us at 5 pF). A production test mode swaps in an on-chip 5 pF MIM capacitor. Every block is hand-written
SPICE on the kit's own devices, and each width was found by sweeping it in ngspice at preset node potentials.

```
 IREF ─► bias_mirror ─► IUP, IDN ─► steering ─► IFORCE ─► cap_mux ─► INN ─► integrator_amp ─► AOUT ─┬─► comparator INP
              │ IB_AMP, IB_CMP         ▲ CH, CHB            │ sensor or 5 pF MIM            ▲ INP         │        │ OUT, OUTB
 VREF ─► threshold_ladder ── VMID ─────┼────────────────────┼───────────────────────────────┘             │        ▼
              ▲ SEL, SELB    VTH ──────┼────────────────────┼─────────────────────► comparator INN        │       OSC
              └────────────────────────┴── OUT, OUTB        └── other plate of both capacitors = AOUT = CSP pin
```

## Results

Every figure below comes from `signoff run signoff/capfreq.toml` on the schematic netlists (with estimated wire
loads), run on 2026-12-25 on the circuits of commit 36f6cee. No block is drawn yet, so no figure comes from an
extracted layout, and the model is not built, so none comes from the model.

| Row | Limit | Result | Where |
|---|---|---|---|
| Period at 5 pF | 2.91 to 3.09 us | 3.056 us | tt |
| Supply power at 5 pF | at most 300 uW | 205 uW | tt |
| Period sigma at 5 pF, 30 mismatch seeds | at most 0.6% | 0.46% | tt |
| Nonlinearity over 2 to 10 pF, best-fit line | at most 0.5% FS | 0.041% FS (0.010 at ss_cold, 0.019 at ff_hot) | every corner |
| Period change from 1.62 to 1.98 V | at most 0.3% | 0.075% | tt |
| Drift at 5 pF from -40 to 85 C | at most 60 ppm/C | 33 ppm/C, on the schematic (the specification holds it to the extracted core) | tt |
| Integrator phase margin, 2 and 10 pF, AOUT at 0.3, 0.6 and 0.9 V and on the reference | at least 55 deg | 73 deg (least, ff_hot, 10 pF) | every corner |
| Start-up to the first period within 1% | at most 20 us | 13.8 us (least margin, ss_cold) | every corner |
| Model agreement, production count, test logic, reset, flow | | not built yet | |

The signoff verdict is SIGNOFF OPEN: every row that has a bench is met, and the rows of the parts not built
yet stand in signoff/pending, which CI prints.

## Tools

The project needs ngspice 45, the SKY130 kit under `PDK_ROOT` (sky130A), Python 3 with NumPy and pytest, GNU
make, and `signoff`, the sign-off command installed on the machine. signoff judges every row of the
specification over corners and mismatch and ends with a verdict line. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that all that failed is on the pending list.

## Commands

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make converter` | runs the whole converter at 5 pF at the typical corner and prints its period and supply power |
| `make test` | runs pytest and then `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make size` | sweeps every device width at 1.62 V, ss, -40 C and writes the table in doc/sizing.md |
| `make block-runs` | the comparator ramp, bias mirror, amplifier loop and threshold runs recorded in doc/block-runs.md |

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## How it works

The sensor sits between the integrator's virtual ground (INN, held at the 0.6 V midpoint VMID) and its
output AOUT. The steering block sends IUP into the sensor's plate while OUT is high, so AOUT ramps down, and
pulls IDN out of it while OUT is low, so AOUT ramps up. The comparator compares AOUT with VTH. OUT also selects
VTH, 0.3 V while it is high and 0.9 V while it is low, so each crossing swaps the threshold away from AOUT and
the oscillator never chatters. The period is

    T = 2 C dV / I + 2 (t_up + t_dn) + 4 / (beta wu)

with dV = 0.6 V, t_up and t_dn the comparator's delays at each threshold and beta wu the integrator loop's
crossover. The delay terms do not depend on C, so they fall into the offset of the best-fit line. At tt they
add about 56 ns to the 3.0 us period.

| Block | Ports | Function |
|---|---|---|
| bias_mirror | VDD VSS IREF IUP IDN IB_AMP IB_CMP | Wide-swing cascode mirror of the 2 uA bench current. Five NMOS outputs and a low-Vt PMOS output, cascode gates from replica stacks |
| integrator_amp | VDD VSS INP INN OUT IB | Two-stage Miller op-amp with a low-Vt PMOS input pair and a transmission-gate nulling resistor, 10 uA tail and 50 uA second stage |
| comparator | VDD VSS INP INN IB OUT OUTB | Low-Vt PMOS preamplifier with resistor loads, a gain stage, a push-pull stage and a decision stage. OUTB leads OUT by one inverter |
| threshold_ladder | VREF VSS SEL SELB VTH VMID | res_high_po string of eight equal units on VREF, 1 pF on each threshold tap, 2 pF on VMID, transmission gates for 0.3 and 0.9 V |
| steering | VDD VSS IUP IDN IFORCE CH CHB | Switches at 0.6 V and dump loads that keep both sources running near their working potentials |
| cap_mux | VDD VSS IFORCE INN CSN AOUT REFSEL | Force and sense switches at the virtual ground for the sensor and for the on-chip 5 pF MIM (four 1.25 pF units) |

The top level (cells/capfreq.spice) only wires these blocks and carries estimated wire loads between them.
Its ports are VDD, VSS, VREF, IREF, CSN (sensor plate at the virtual ground), CSP (sensor plate on AOUT), REFSEL
(high selects the on-chip reference) and OSC (OUT).

## Sizing

Each device is sized by potential distribution, after "Simulator Based Simplified Design Approach of a CMOS
2-Stage Opamp" (Mal, Mondal, Hari and Todani), Section III. Every node potential of a block is preset at
1.62 V, ss, -40 C, and ngspice sweeps each width until the device carries its branch current. Switches,
including the nulling transmission gate, are swept for their on-resistance at the voltage they pass. The
potentials and currents live in capfreq/sizing/, and `make size` writes the widths to doc/sizing.md. The
comment above each device in cells/ gives its potentials and current. Where a width came out unreasonable, the
potentials or the topology were moved, never the sizing corner (doc/failures.md).

## Benches

The benches in benches/ are plain ngspice decks, and benches/fixture.sp holds the sources that they share:
VREF at 1.2 V through 200 Ohm, IREF at 2 uA with 100 MOhm and 1 pF to VSS, the sensor as an ideal capacitor with
0.5 pF on each pin, and OSC loaded by an inverter of kit devices. Periods, power, linearity, drift, start-up
and phase margin are measured from the waveforms the decks write, by capfreq/period.py and capfreq/post.py,
which have their own pytest cases.

| Bench | Rows | What it runs |
|---|---|---|
| conversion | period_typical, power, period_sigma | 14 us at 5 pF from a preset state, and 30 mismatch seeds |
| linearity | nonlinearity | 2, 4, 6, 8 and 10 pF in one run, with a least-squares line in Python |
| supply | supply_change | 5 pF at 1.62 V and at 1.98 V |
| drift | drift | 5 pF at -40, 0, 27, 55 and 85 C, box method |
| stability | phase_margin | loop gain broken at INN, AOUT held at 0.3, 0.6 and 0.9 V, and the reference selected |
| startup | startup | 40 us from a 5 us supply ramp, printing the settled period it compares with |

## Open items

signoff/pending lists every row and part that is not met or not built yet: the drawn and extracted core, the
model, the test logic with its benches and flow, the production bench, the four planted faults and the
datasheet. The design review of the plan, with the run or test that covers each case, is in
doc/design_review.rst.
