# labcapfreq

labcapfreq is a capacitance-to-period converter for a humidity and pressure sensor chip on SKY130. It is a
relaxation oscillator whose period tracks a 2 to 10 pF sensing capacitor. The sensor is the feedback capacitor
of an integrator that is ramped by 2 uA between thresholds at 0.3 and 0.9 V, so the period is 0.6 us/pF
(3.0 us at 5 pF). A production test mode swaps in an on-chip 5 pF MIM capacitor, and a small SystemVerilog
counter returns the number of 10 MHz clocks in 16 periods and a pass flag. A second sensor (CSNB) and a
2.5 pF reference beside the 5 pF one give a differential and a ratiometric reading over 16 to 4096
periods. Every block is hand-written SPICE
on the kit's own devices, and each width was found by sweeping it in ngspice at preset node potentials. A
Python model predicts the period from the blocks' own runs.

```
 IREF ─► bias_mirror ─► IUP, IDN ─► steering ─► IFORCE ─► cap_mux ─► INN ─► integrator_amp ─► AOUT ─┬─► comparator INP
              │ IB_AMP, IB_CMP         ▲ CH, CHB            │ sensor or 5 pF MIM            ▲ INP         │        │ OUT, OUTB
 VREF ─► threshold_ladder ── VMID ─────┼────────────────────┼───────────────────────────────┘             │        ▼
              ▲ SEL, SELB    VTH ──────┼────────────────────┼─────────────────────► comparator INN        │       OSC
              └────────────────────────┴── OUT, OUTB        └── other plate of both capacitors = AOUT = CSP pin
```

## Results

Every figure below comes from `signoff run signoff/capfreq.toml` on commit 28353c5, run by `.ci/run` on a
fresh clone, unless a line says otherwise. All six leaf blocks are drawn, and every row simulates their
capacitance extraction ("extracted" below). The top level's wires stay schematic with their estimated
loads. Sensor B (5 pF, 0.5 pF from CSNB to VSS) is fitted in every bench, and every row of the
specification is measured with sensor A selected. The datasheet (doc/datasheet.md) has the pins, min,
typical and max over the corners, the model's parameters, the production window, the differential mode
and the plots.

| Row | Limit | Result | Where |
|---|---|---|---|
| Period at 5 pF | 2.91 to 3.09 us | 3.0682 us, extracted, 22 ns inside the limit | tt |
| Supply power at 5 pF | at most 300 uW | 263.6 uW, extracted | tt |
| Period sigma at 5 pF, 30 mismatch seeds | at most 0.6% | 0.32%, extracted (goal 0.4%) | tt |
| Nonlinearity over 2 to 10 pF, best-fit line | at most 0.5% FS | 0.023% FS at tt, 0.022 at ss_cold, 0.015 at ff_hot, extracted | every corner |
| Period change from 1.62 to 1.98 V | at most 0.3% | 0.069%, extracted | tt |
| Drift at 5 pF from -40 to 85 C | at most 60 ppm/C | 29.4 ppm/C, extracted | tt |
| Integrator phase margin, 2 and 10 pF, AOUT at 0.3, 0.6 and 0.9 V, each of the four branches selected with both sensors fitted | at least 55 deg | 64.4 deg (least, ff_hot, R1 selected), extracted (goal 60 deg); gain margin 20.8 dB | every corner |
| Start-up to the first period within 1%, IREF flowing before the supply ramps | at most 20 us | 17.8 us (least margin, ss_cold), extracted | every corner |
| Model period at 5 pF against the transistors | at most 0.5% | at most 0.028% (ff_hot) over the corners (goal 0.1%) | every corner |
| Production count against 16 periods of the same waveform | at most 1 count | 0.23 to 0.29 counts, pass high | every corner |
| Test logic bench, reset test | 0 failures, 0 unknown outputs | 0 failures in 129 checks, 0 unknown outputs | Icarus |
| Test logic flow, sky130hd, 5% derate | no violation, no negative slack | 0 violations; setup 75.9 and hold 0.14 ns slow, setup 79.0 and hold 0.11 ns fast | slow and fast Liberty |
| Jitter at 5 pF, an estimate from .noise (stretch) | at most 50 ppm rms | 603 to 841 ppm, model: not met | every corner |
| Nonlinearity predicted by the model (stretch) | at most 0.2% FS | 0.014 to 0.026% FS, model | every corner |

The differential mode's rows are the project's own:

| Row | Limit | Result | Where |
|---|---|---|---|
| \|D\| with both sensors at 5 pF | at most 2e-4 | 3.5e-5, 0.8e-5 and 5.7e-5, extracted | every corner |
| Largest error of D at five sensor pairs from (2, 8) to (8, 2) pF | at most 2e-3 | 1.53e-3, 1.54e-3 and 1.58e-3, extracted | every corner |
| Ratiometric 5 pF reading, drift from -40 to 85 C, without the MIM's own temperature coefficient | at most 5 ppm/C | 1.02 ppm/C, extracted (the period itself drifts 27.7 ppm/C in the same run) | tt |
| R1 / R2, sigma over 30 mismatch seeds | goal 0.15% | 0.020%, extracted mux | tt |
| Periods after a select change until the period is within 0.05% | at most 2 | 2 at every corner, extracted | every corner |
| R1 / R2 against 2, the mux alone (signoff/cap_mux.toml) | at most 0.05% | 0.037%, 0.034% and 0.041%, extracted | every corner |
| Sensor branches' on-chip difference, the mux alone | at most 2 fF | 0.016 fF, extracted | every corner |

Every locked row is met with sensor B fitted, and their margins before (stage 4, `signoff run` on commit
481154e) and after (the run above) are:

| Row | Before | Margin before | After | Margin after |
|---|---|---|---|---|
| Period at 5 pF, tt | 3.0650 us | 25 ns | 3.0682 us | 22 ns |
| Supply power, tt | 238 uW | 62 uW | 263.6 uW | 36.4 uW |
| Period sigma | 0.29% | 0.31 points | 0.32% | 0.28 points |
| Nonlinearity, worst corner | 0.022% FS | 0.478% FS | 0.023% FS | 0.477% FS |
| Supply change | 0.21% | 0.09 points | 0.069% | 0.231 points |
| Drift | 36.9 ppm/C | 23.1 ppm/C | 29.4 ppm/C | 30.6 ppm/C |
| Phase margin, least | 62.2 deg | 7.2 deg | 64.4 deg | 9.4 deg |
| Start-up, worst corner | 17.8 us | 2.2 us | 17.8 us | 2.2 us |
| Model agreement, worst corner | 0.021% | 0.479% | 0.028% | 0.472% |
| Production count error, worst corner | 0.24 counts | 0.76 counts | 0.29 counts | 0.71 counts |

The supply power rose by 26 uW because the amplifier's second stage now runs at 65 uA (from 50 uA) with a
0.35 pF Miller capacitor, which keeps 60 deg with the second sensor floating on AOUT. The same change
lowered the supply change and the drift. The first CI run of the mode, on commit 9a33c42, ended SIGNOFF
FAIL on two of its items, both mended in the benches alone before the run above. The select-change row
gave 5 periods at ff_hot with the 0.5 ns step that every transient bench took; R2's short period
scattered by up to 0.07% at that step. The deck now steps at 0.25 ns and judges against the mean of three
settled periods, and gives 2 at every corner. The mode's fault (R2 wired with three units) was caught at
tt and ff_hot, but at ss_cold the faulted R2's longer period left too few whole periods in the
differential bench's reference run, which now lasts eight nominal periods. In the run above the fault's
largest error of D is 0.60, 0.77 and 0.47 at tt, ss_cold and ff_hot, against the row's 2e-3.

The jitter stretch row is not met. The estimate is dominated by the integrator's output noise that the
comparator sees up to its own bandwidth, and the current sources' noise alone (about 200 ppm) is four
times the row, which the datasheet shows from its equation, so it stays printed as unmet. The sensitivity
of the nonlinearity to the sensor's pins is 0.075 to 0.086% FS with 2 pF from each pin to VSS and 0.015 to
0.031% FS with 1 kOhm in series with the sensor, from the same run.

The one-sided pin loads of the same run: 10 pF from CSN to VSS moves the 5 pF period by +1.55 to +1.65%
over the corners, the same on CSP by +0.01 to +0.05%, but CSP is the integrator's output, where 1.81 pF
in all (the fixture's 0.5 pF included) takes the least phase margin to 55 deg at ff_hot with a 10 pF
sensor, and 2.18 pF on the unselected sensor's pin does the same (see the datasheet).

The drawn blocks each pass their own configuration (`signoff run signoff/BLOCK.toml`, SIGNOFF PASS in the
same CI run on commit 28353c5), with DRC in KLayout's deck and Magic's rules, LVS by netgen and a row of
their own:

| Block | Width x height (um) | Aspect | Area (um2) | Own row, drawn and extracted |
|---|---|---|---|---|
| bias_mirror | 172.5 x 97.9 | 1.76 | 16,886 | IUP, IDN, IB_AMP and IB_CMP within 0.74% of 2 uA at every corner (limit 1%) |
| integrator_amp | 59.7 x 34.2 | 1.75 | 2,041 | open-loop gain in the integrator's loop at least 61.3 dB (limit 60 dB) |
| comparator | 54.6 x 61.0 | 1.12 | 3,326 | 6.99 to 7.42 ns a threshold on the 0.4 V/us ramp (limit 7.5 ns) |
| threshold_ladder | 88.2 x 76.6 | 1.15 | 6,753 | HIGH, VMID and LOW within 0.039% of 3/4, 1/2 and 1/4 of VREF, loaded and switching (limit 0.1%) |
| steering | 35.9 x 17.7 | 2.03 | 635 | current into IFORCE within 0.0009% of IUP and of IDN in each state (limit 0.5%) |
| cap_mux | 143.4 x 135.6 | 1.06 | 19,452 | R1 / R2 within 0.041% of 2 (limit 0.05%) and the sensor branches within 0.016 fF (limit 2 fF), each branch's feedback capacitance with the others floating |

The comparator misses its 6 ns budget by 1.4 ns at tt after three recorded attempts (doc/attempts/), and
signoff/pending lists it.

The test logic takes 7,392 um2 of sky130_fd_sc_hd cells in a 20,585 um2 die (flow bench, same run),
twice the 11-bit counter's area.

## View status

| Block | Schematic | Simulated | Drawn | DRC | LVS | Extracted | Extracted simulated | Model | RTL | Flow |
|---|---|---|---|---|---|---|---|---|---|---|
| bias_mirror | yes | yes | yes | clean | match | yes | yes | currents | | |
| integrator_amp | yes | yes | yes | clean | match | yes | yes | A0, wu, Cp | | |
| comparator | yes | yes | yes | clean | match | yes | yes | offsets, delays | | |
| threshold_ladder | yes | yes | yes | clean | match | yes | yes | taps | | |
| steering | yes | yes | yes | clean | match | yes | yes | currents, delays | | |
| cap_mux | yes | yes | yes | clean | match | yes | yes | Cp and feedback capacitance per branch | | |
| capfreq (top level) | yes | yes | no | | | | | whole period | | |
| capfreq_test (test logic) | | Icarus, d_cosim | | | | | | | yes | sky130hd, routed |

"Simulated" means every bench at the three corners; "Model" names what the block's runs give the model.

## Tools

The project needs ngspice 45 (with its XSPICE code models and the Icarus shim for d_cosim), Magic, netgen
and KLayout, Icarus Verilog, OpenROAD-flow-scripts under `FLOW_HOME`, the SKY130 kit under `PDK_ROOT`
(sky130A), Python 3 with NumPy and pytest (matplotlib for `make plots` only), GNU make, and `signoff`, the
sign-off command installed on the machine. signoff judges every row of the specification over corners and
mismatch and ends with a verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that all that failed is on the pending list.

## Commands

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make converter` | runs the whole converter at 5 pF at the typical corner and prints its period and supply power |
| `make layout` | draws the five drawn blocks from layout/ into build/layout/ (GDS) |
| `make test` | runs pytest, draws the layout, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make size` | sweeps every device width at 1.62 V, ss, -40 C and writes the table in doc/sizing.md |
| `make block-runs` | the comparator ramp, bias mirror, amplifier loop and threshold runs of the block-run record |
| `make -j4 crossings` | the conversion, linearity, stability and start-up benches at the ten corner crossings of the crossing record |
| `make mismatch-split` | the 30-seed period sigma with mismatch in one block at a time |
| `make trapezoidal`, `make resolution` | trapezoidal integration beside Gear, and the period figures against a half-step rerun |
| `make loop-step` | the integrator loop's settling after each reversal of the current into the sensor |
| `make plots` | reruns the benches behind the datasheet's plots and renders the drawn layouts into doc/plots/ |
| `make differential-pins` | the differential bench at tt with 2 pF from each sensor pin to VSS, the sensitivity that the datasheet quotes; the differential row then misses by design, so the target exits non-zero |
| `make gradient` | the mirror's outputs and the pairs' offsets under a linear threshold gradient, for the arrangement of commit 52b050d and the present one |

CI runs `.ci/run`, which installs the Python packages and calls `make test`. The targets after `make test`
run outside CI, and their results are recorded in doc/. On 8 cores `.ci/run` took 26.0 minutes wall
(110 CPU minutes) on a fresh clone of commit 28353c5, inside the 30 minutes we aim at; the first run of
the differential mode, on commit 9a33c42, took 39.7 minutes wall (164 CPU minutes). The
differential bench (twelve transients a corner) and its fault's rerun at every corner take most
of it.

## How it works

The sensor sits between the integrator's virtual ground (INN, held at the 0.6 V midpoint VMID) and its
output AOUT. The steering block sends IUP into the sensor's plate while OUT is high, so AOUT ramps down, and
pulls IDN out of it while OUT is low, so AOUT ramps up. The comparator compares AOUT with VTH. OUT also selects
VTH, 0.3 V while it is high and 0.9 V while it is low, so each crossing swaps the threshold away from AOUT and
the oscillator never chatters. The period is

    T = 2 C dV / I + 2 (t_up + t_dn) + 4 / (beta wu)

with dV = 0.6 V, t_up and t_dn the comparator's delays at each threshold and beta wu the integrator loop's
crossover. The delay terms do not depend on C, so they fall into the offset of the best-fit line. At tt, with
the drawn comparator, they add about 59 ns to the 3.0 us period: 34 ns of delay and 25 ns of loop lag, by
the model bench in the sign-off run.

| Block | Ports | Function |
|---|---|---|
| bias_mirror | VDD VSS IREF IUP IDN IB_AMP IB_CMP | Wide-swing cascode mirror of the 2 uA bench current. Five NMOS outputs and a low-Vt PMOS output, every NMOS unit two devices in series, cascode gates from replica stacks |
| integrator_amp | VDD VSS INP INN OUT IB | Two-stage Miller op-amp with a low-Vt PMOS input pair, 10 uA tail, 65 uA second stage and 0.35 pF Miller capacitor, and a transmission-gate nulling resistor whose gate comes from a replica of its overdrive |
| comparator | VDD VSS INP INN IB OUT OUTB | Low-Vt PMOS preamplifier with resistor loads, a gain stage at 14 uA, a push-pull stage and a decision stage at 8 uA. OUTB leads OUT by one inverter |
| threshold_ladder | VREF VSS SEL SELB VTH VMID | res_high_po string of eight equal units on VREF, 1 pF on each threshold tap, 2 pF on VMID, transmission gates for 0.3 and 0.9 V |
| steering | VDD VSS IUP IDN IFORCE CH CHB | Switches at 0.6 V and dump loads that keep both sources running near their working potentials |
| cap_mux | VDD VSS IFORCE INN CSN CSNB AOUT REFSEL BSEL | Four branches, each with its own force and sense switch at the virtual ground: sensor A, sensor B, the 5 pF reference R1 and the 2.5 pF reference R2, made of four and two of six equal 1.25 pF MIM units, and a NOR decoder of REFSEL and BSEL |

The top level (cells/capfreq.spice) only wires these blocks and carries estimated wire loads between them.
The plain decks load the six blocks from cells/capfreq_blocks.spice ahead of it, while the model and
production benches load the netlist that signoff gives them (with the drawn blocks extracted) and the
top level alone, so that no block is defined twice. Its ports are VDD, VSS, VREF, IREF, CSN and CSNB (the plates of sensors A and B at the virtual ground), CSP
(both sensors' common plate on AOUT), REFSEL (high selects an on-chip reference), BSEL (high selects branch B)
and OSC (OUT).

## Sizing

Each device is sized by potential distribution, after "Simulator Based Simplified Design Approach of a CMOS
2-Stage Opamp" (Mal, Mondal, Hari and Todani), Section III. Every node potential of a block is preset at
1.62 V, ss, -40 C, and ngspice sweeps each width until the device carries its branch current. Switches,
including the nulling transmission gate, are swept for their on-resistance at the voltage they pass. The
potentials and currents live in capfreq/sizing/, and `make size` writes the widths to the sizing table in
doc/. The comment above each device in cells/ gives its potentials and current. Where a width came out
unreasonable, the potentials or the topology were moved, never the sizing corner (see the failure notes).

## Layout

All six blocks (integrator_amp, comparator, bias_mirror, threshold_ladder, steering and cap_mux) are drawn by
one short Magic script each in layout/. A script reads as the block's floorplan: it places the kit's own device generators row by
row and wires them with straight metal, every terminal climbing a metal3 strap to a metal4 track in a
channel. layout/wiring.tcl holds the placing and strapping procedures that the scripts share, among them
the array procedures that put matched parts side by side inside one shared guard ring with a dummy at
each end.

Matched devices are split into equal parts in common-centroid arrays. The mirror's six NMOS units lie in
two rows with the reference unit's parts at the centre and each output's parts placed symmetrically about
it, and its three PMOS units are interdigitated between dummies. The amplifier is a PMOS row over an NMOS
row, its input pair ABBA over its load pair ABBA, with the nulling gate and the Miller capacitor beside
the second stage. The comparator's input pair is AABBBBAA between dummies, its load resistors sit side
by side between dummy resistors, its gain pair is ABBA and its diode and cross loads are halves about one
centroid. The later stages stand as a PMOS row over an NMOS row, with one short riser per fast net.
The ladder's eight units lie in string order in one row between two dummy units (the kit's resistor
generator draws no dummies itself), so a linear gradient cancels in the 0.3 to 0.9 V difference, and its
selector's switches sit at the VTH port. The steering's source and sink paths are mirrored about IFORCE.
The mux's six reference units lie in a 2 x 3 common-centroid core, R1's four at the corners and R2's two
in the middle column, inside a ring of fourteen grounded dummy units with a grounded metal3 strip in every
gap. R1's units are strapped together over the top of the core, away from R2, which leaves its column
downwards, and sensor B's switches and straps are a mirror image of sensor A's. Each unit's top plate is
contacted by one narrow metal4 strip (the generator's ccov), because Magic's extraction counts metal4
over metal3 through the MIM's top plate, which shields it in silicon. Full contacts put about 52 fF on
each 1.25 pF unit, 4.5% on the reference.
No block is more than 2.1 times as long as it is high. `make layout` writes the GDS to build/, which is
never committed, and a positions file of every drawn part, which `make gradient` reads. Each block has a
configuration of kind analog in signoff/ with DRC, LVS and extraction, and its layout key in the
converter's configuration, so every row simulates the extraction.

## Benches

The benches in benches/ are plain ngspice decks, and benches/fixture.sp holds the sources that they share:
VREF at 1.2 V through 200 Ohm, IREF at 2 uA with 100 MOhm and 1 pF to VSS, the sensor as an ideal capacitor with
0.5 pF on each pin, and OSC loaded by an inverter of kit devices. Periods, power, linearity, drift, start-up
and phase margin are measured from the waveforms the decks write, by capfreq/period.py and capfreq/post.py,
which have their own pytest cases. The last five benches are commands, each a Python module or script
that runs its own decks or tools in the run folder.

| Bench | Rows | What it runs |
|---|---|---|
| conversion | period_typical, power, period_sigma | 14 us at 5 pF from a preset state, and 30 mismatch seeds |
| linearity | nonlinearity | 2, 4, 6, 8 and 10 pF in one run, with a least-squares line in Python |
| supply | supply_change | 5 pF at 1.62 V and at 1.98 V |
| drift | drift | 5 pF at -40, 0, 27, 55 and 85 C, box method |
| stability | phase_margin | loop gain by double injection between INN and the amplifier's gate, AOUT held at 0.3, 0.6 and 0.9 V, and the reference selected; crossover, phase and gain margin |
| startup | startup | 40 us from a 5 us supply ramp, printing the settled period it compares with |
| differential | differential_zero, differential_error | the periods of sensor A, sensor B, R1 and R2 in one run for (C_A, C_B) = (5, 5), (2, 8), (3.5, 6.5), (6.5, 3.5) and (8, 2) pF, each the mean of four whole periods, and N0 and D formed from them |
| ratiometric | ratiometric_drift | sensor A at 5 pF, R1 and R2 at -40, 0, 27, 55 and 85 C, the reading C = 5 pF (A - N0) / (R1 - N0) and its drift by the box method |
| reference_ratio | reference_ratio_sigma | benches/mux_check.sp, the mux alone: each branch's feedback capacitance from an AC run at 0.6 V with the other plates floating, over 30 mismatch seeds |
| select_change | select_settling | sensor A at 5 pF, then BSEL to sensor B at 8 pF, then REFSEL to R2, counting the periods until the period is within 0.05% of its settled value |
| model | model_agreement, jitter, model_nonlinearity | capfreq/model_bench.py: the block runs of benches/model/ at the corner, then the converter at 5 pF, then the model |
| production | production_count | capfreq/production_bench.py: 100 us from the supply ramp with the reference selected, a 10 pF sensor fitted and the test logic in d_cosim |
| logic, reset | logic_bench, logic_reset | capfreq/logic_bench.py: the self-checking bench and the reset test in Icarus |
| flow | route_violations and the four slacks | flow/run.py: the stock ORFS flow on sky130hd, then the routing violations and the slacks by corner |

The linearity bench also runs the sensor with 2 pF on each pin, with 1 kOhm in series, and at 5 pF with
10 pF more on CSN alone and on CSP alone, and the stability bench selects each of the four branches with
both sensors at 10 pF and sweeps the capacitance on CSP and on the unselected pin CSNB for the largest
value that keeps 55 and 60 deg. The conversion and linearity benches print each block's supply
current and the bias nodes at the end of the first period. The transient benches step at 0.5 ns, which a half-step rerun moves by 0.002% FS in nonlinearity,
except the select-change bench, which judges R2's 1.4 us period to 0.05% and steps at 0.25 ns. The
mismatch-split and loop-step decks and the block-run decks run only from the make targets.

## Model

capfreq/model.py computes the period from the block parameters with the equation in the datasheet, and
the model bench takes every parameter from a block run at the corner under test. benches/model/currents.sp
measures the two source currents through the mirror and the steering into 0.6 V, threshold.sp the ladder's
taps and the comparator's trip points, ramps.sp the delay from each trip point to the current's reversal
on the ramps of 2 to 10 pF (timed by the charge moved, so that the switches' charge counts), and
amplifier.sp the amplifier's differential gain and unity-gain frequency, and plates.sp each branch's
capacitance on the virtual ground (AOUT bootstrapped) and its feedback capacitance. converter.sp then runs the whole converter at 5 pF, and the bench prints the model's error
against it. The jitter is an estimate from .noise in the same runs (see the datasheet), and pytest checks
the model on cases with known answers, among them the sqrt 6 of three weighted decisions. The model also
forms the readings of the differential mode (N0, the ratiometric C and D) from four counts, carries each
branch's own plate capacitance in its loop term, and prints its D beside the differential bench's and the
noise of a reading of 16 and 4096 periods.

## Test logic

rtl/capfreq_test.sv is a reciprocal counter. start is a level held until done; the oscillator side samples
it through two flops, discards two periods and opens a gate for 2^periods_log2 periods (16 to 4096, 16 in
production test), and the clock side counts 10 MHz clocks while the synchronised gate is high. count and
pass hold until start falls. A low start clears the oscillator side at once and the clock side at the next
edge, so a one-clock low after done starts a fresh measurement. A periods_log2 outside 4 to 12 is refused
with done, count zero and pass low. An 18-bit saturating counter and a time-out of 2^(periods_log2 + 8) - 1
clocks end an overflow or a flat oscillator with pass low. tb/capfreq_test_tb.sv checks 129 conditions
around the model's nominal period of 3.0 us (480 counts at 16 periods), among them the window's bounds at
16 and 4096 periods, a one-clock start, a start mid-period, restarts on a good and a 23 us die, reset
mid-measurement, every refused length, the 18-bit limit, a 10 pF sensor at ss_cold over 4096 periods and
a select change between two measurements. The production bench's co-simulation wrapper ties periods_log2
to 4. flow/ holds the ORFS configuration (slow and fast Liberty,
5% derate, hold margin and timing repair after the clock tree) and flow/run.py, which runs it under the
run folder and reads its reports.

## Open items

Every locked row is met with sensor B fitted, and the differential mode (the four-branch mux, drawn, the
readings, the measurement length and their rows) is built. signoff/pending lists the comparator's delay,
7.40 ns a threshold at tt against the plan's budget of 6 ns, with its three attempts in doc/attempts/. The
jitter stretch row is printed as unmet (603 to 841 ppm against 50, an estimate). The repairs that the
review of the redrawn core found (stage 6) and the converter drawn as one macro (stage 7) are not built.
The design review table, with the run or test that covers each case, the failure notes, the block-run
record, the crossing record and the datasheet are in doc/.
