# labcapfreq datasheet

labcapfreq converts a 2 to 10 pF sensing capacitor into the period of a square wave, 0.6 us/pF, for a
humidity and pressure sensor chip on SKY130 at 1.62 to 1.98 V and -40 to 85 C. The sensor is the feedback
capacitor of an integrator that a steered 2 uA current ramps between 0.3 and 0.9 V. A comparator reverses
the current and swaps the threshold at each crossing, so the period is

    T = 2 C [1 + (1 + Cp/C)/A0] dV / I + 2 (t_up + t_dn) + 4 / (beta wu)

with dV = 0.6 V from a resistor string on the 1.2 V reference and I the 2 uA reference current. In
production test REFSEL selects an on-chip 5 pF MIM capacitor in place of the sensor, and a small counter
returns the number of 10 MHz clocks in 16 periods and a pass flag against a window on pins. A second
sensor on CSNB and a second, 2.5 pF reference let a system read two sensors differentially, or one
ratiometrically, over 16 to 4096 periods. Nothing is trimmed, so every error below is before trim.

```
 IREF ─► bias_mirror ─► IUP, IDN ─► steering ─► IFORCE ─► cap_mux ─► INN ─► integrator_amp ─► AOUT ─┬─► comparator INP
              │ IB_AMP, IB_CMP         ▲ CH, CHB            │ sensor or 5 pF MIM            ▲ INP         │        │ OUT, OUTB
 VREF ─► threshold_ladder ── VMID ─────┼────────────────────┼───────────────────────────────┘             │        ▼
              ▲ SEL, SELB    VTH ──────┼────────────────────┼─────────────────────► comparator INN        │   OSC ─► capfreq_test
              └────────────────────────┴── OUT, OUTB        └── other plate of both capacitors = AOUT = CSP pin
```

## Where the figures come from

Every figure is from `signoff run signoff/capfreq.toml` on commit 28353c5, run by `.ci/run` on a fresh
clone, unless a line says otherwise. "Extracted" means the converter at transistor level with all six leaf
blocks drawn and capacitance-extracted, and the top level's wires schematic with estimated wire loads.
Sensor B (5 pF, 0.5 pF from CSNB to VSS) is fitted in every bench and sensor A selected unless a line says
otherwise. "Model" means capfreq/model.py with its parameters from block runs at the same corner. The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff,
1.98 V, 85 C, resistors and capacitors low). The bench drives VREF through 200 Ohm, IREF with 100 MOhm
and 1 pF to VSS with the current flowing before the supply ramps, and the clock through 50 Ohm with
1 ns edges.

## Pins

| Pin | Type | Direction | Limits and notes |
|---|---|---|---|
| VDD | supply | in | 1.62 to 1.98 V |
| VSS | ground | in | 0 V |
| VREF | analog | in | 1.2 V from at most 200 Ohm; the string draws about 10 uA |
| IREF | analog current | in | 2 uA into the pin from a source of 100 MOhm or more, flowing before VDD ramps (see start-up) |
| CSN | analog | in/out | sensor A's plate at the virtual ground, 0.6 V while selected; 2 to 10 pF to CSP |
| CSNB | analog | in/out | sensor B's plate at the virtual ground, 0.6 V while selected; 2 to 10 pF to CSP |
| CSP | analog | in/out | both sensors' common plate on the integrator output, 0.3 to 0.9 V triangle |
| REFSEL | digital | in | high (VDD) selects an on-chip reference, low a sensor |
| BSEL | digital | in | high selects branch B: sensor B, or the 2.5 pF reference with REFSEL high |
| OSC | digital | out | oscillator output, full swing, high while the output ramps down; rated for one sky130_fd_sc_hd__inv_1 and the test logic |

The test logic (rtl/capfreq_test.sv, module capfreq_test) is placed beside the converter:

| Port | Direction | Bits | Meaning |
|---|---|---|---|
| clk | in | 1 | 10 MHz bench clock |
| rst_n | in | 1 | asynchronous reset, released on the clock |
| start | in | 1 | level, held high until done; taking it low clears the measurement |
| osc | in | 1 | OSC |
| periods_log2 | in | 4 | measurement length, 2^periods_log2 oscillator periods, 4 to 12 (4 in production test) |
| window_low, window_high | in | 18 | lowest and highest passing count, both inclusive |
| count | out | 18 | clocks in 2^periods_log2 oscillator periods, saturating at 262,143 |
| done | out | 1 | measurement finished; falls with start |
| pass | out | 1 | count inside the window, with no time-out and no overflow |

A measurement discards two oscillator periods after start is seen, counts clocks over the next
2^periods_log2 (16 to 4096) and holds count and pass until start falls. periods_log2 is read on the clock
edge that first sees start high and is ignored until start falls, so it may change together with start.
A value outside 4 to 12 is refused: done rises two clocks after start with count zero and pass low, and no
gate opens. A flat oscillator ends by a time-out of 2^(periods_log2 + 8) - 1 clocks with pass low, which is
4095 clocks at 16 periods and 1,048,575 clocks (105 ms) at 4096. A 10 pF sensor at ss_cold (about 6.2 us,
253,952 counts in 25.4 ms) therefore completes at 4096 periods. The counter saturates at 262,143 with pass
low, which at 4096 periods happens for periods above 6.4 us. At 16 periods the time-out always comes
first.

## Electrical characteristics

At 5 pF unless stated. Min and max are over the three corners; a row that the specification states at
typical has one figure.

| Parameter | Min | Typ (tt) | Max | Limit | Source |
|---|---|---|---|---|---|
| Period at 5 pF (us) | 3.0623 (ss_cold) | 3.0682 | 3.0674 (ff_hot) | 2.91 to 3.09 at tt | extracted; ss_cold and ff_hot from the model bench's converter run |
| Nonlinearity over 2 to 10 pF, best-fit line (% FS) | 0.0152 (ff_hot) | 0.0225 | 0.0223 (ss_cold) | 0.5 | extracted |
| Period sigma, 30 mismatch seeds | | 0.32% | | 0.6% | extracted |
| Period change, 1.62 to 1.98 V | | 0.069% | | 0.3% | extracted |
| Drift, -40 to 85 C, box method (ppm/C) | | 29.4 | | 60 | extracted |
| Supply power (uW) | | 263.6 | | 300 | extracted |
| Start-up to the first period within 1%, IREF flowing before the supply ramps (us) | 15.0 (ff_hot) | 15.3 | 17.8 (ss_cold) | 20 | extracted |
| Integrator phase margin, 2 and 10 pF, each branch selected, both sensors fitted, least case (deg) | 64.4 (ff_hot) | 68.7 | 74.9 (ss_cold) | 55, goal 60 | extracted |
| Integrator gain margin, least case (dB) | 20.8 (ff_hot) | 22.8 | 23.5 (ss_cold) | goal 10 | extracted |
| Loop crossover, AOUT at 0.6 V, 2 to 10 pF (MHz) | 18.5 | 18.5 to 22.5 | 23.9 | | extracted |
| Model period against the transistors (%) | 0.019 (ss_cold) | 0.027 | 0.028 (ff_hot) | 0.5 | model and extracted |
| Nonlinearity predicted by the model (% FS) | 0.0141 (ff_hot) | 0.0173 | 0.0261 (ss_cold) | 0.2, stretch | model |
| Period jitter, an estimate from .noise (ppm rms) | 603 (ss_cold) | 710 | 841 (ff_hot) | 50, stretch, not met | model |
| Production count, reference selected, 10 pF sensor fitted | 436 (ff_hot) | 493 | 551 (ss_cold) | pass high at every corner, tt within 3% of 480 | extracted with the logic in d_cosim |
| Production count against 16 periods of the same waveform (counts) | 0.23 | 0.29 | 0.29 | 1 | extracted with the logic in d_cosim |
| Time from the supply ramp to done (us) | 54.9 (ff_hot) | 64.8 | 77.7 (ss_cold) | within the 100 us run | extracted with the logic in d_cosim |

If IREF arrives together with the supply, the oscillator still starts at every corner, but the 2 uA
alone must first charge the bias mirror's gates, and start-up then fails the 20 us limit at tt and
ss_cold.

The period at typical is 68 ns above the nominal 3.0 us. The model splits it into 34 ns of comparator
delay (7.8 ns at the upper threshold and 9.2 ns at the lower one, each counted twice), 27 ns of loop lag
and 6 ns from the measured swing and current (599.0 mV and 1.9936 uA) and finite gain. The delay and
lag terms do not depend on C, so they sit in the offset of the best-fit line, and the production window
has to allow for them.

### Model parameters

The model bench simulates each block at the corner and then the whole converter at 5 pF in the same run.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| dV_eff, trip point to trip point (mV) | 599.0 | 599.1 | 598.9 |
| I_eff, harmonic mean of the two sources (uA) | 1.9936 | 1.9928 | 1.9946 |
| A0, differential (dB) | 68.7 | 70.0 | 65.3 |
| Unity-gain frequency (MHz) | 26.2 | 27.4 | 26.6 |
| Cp at the virtual ground, sensor selected, its pin included (pF) | 0.64 | 0.71 | 0.63 |
| Cp with R1 and with R2 selected (pF) | 0.25, 0.17 | 0.32, 0.21 | 0.24, 0.17 |
| t_up, t_dn on the 5 pF ramp (ns) | 7.8, 9.2 | 6.8, 7.1 | 8.2, 9.5 |
| Model period (us) | 3.0674 | 3.0617 | 3.0666 |
| Transistor period (us) | 3.0682 | 3.0623 | 3.0674 |

## Production window

The MIM capacitors move with the process corner, so the reference's count does too: 436 at ff_hot, 493 at
tt and 551 at ss_cold (production bench). The window pins should be driven with 420 (window_low) and 570
(window_high), which passes a good die at every corner with 16 and 19 counts to spare. The 3% accuracy
(466 to 494 around 480) holds at typical only; the typical count is 2.7% above 480 because of the delay
terms above. A die counting outside 420 to 570, a flat oscillator (time-out) or a counter overflow fails.
The extracted R1 is 5.023 pF at tt against the schematic's 5.000 pF (the mux's own run): each unit's
narrow top-plate contact still carries about 5 fF of metal4 over metal3 that Magic's extraction counts
and the MIM's top plate shields in silicon, so the bench's counts are about 0.5% above what the chip
would give.

## Sensor pins

The sensor's own parasitics bend the line through the 1/C part of the loop lag. From the linearity bench,
over the three corners:

| Sensor case | Nonlinearity over 2 to 10 pF (% FS) |
|---|---|
| 0.5 pF from each pin to VSS (the standard bench) | 0.0152 to 0.0225 |
| 2 pF from each pin to VSS | 0.075 to 0.086 |
| 1 kOhm in series with the sensor | 0.015 to 0.031 |

### Application note: which plate goes where

The two sensor pins are not alike. CSN is the integrator's virtual ground. A parasitic there is charged
through the loop at every reversal of the current, so it lengthens the period and bends the line. CSP is
the integrator's output, AOUT. It is driven by the amplifier, so a parasitic there hardly moves the
period, but it loads the second stage and costs phase margin. With 10 pF more on one pin (the fixture's
0.5 pF on each pin stays), the 5 pF period moves by:

| 10 pF more on | tt | ss_cold | ff_hot |
|---|---|---|---|
| CSN | +1.65% | +1.55% | +1.61% |
| CSP | +0.055% | +0.012% | +0.017% |

The stability bench sweeps the capacitance from CSP to VSS, and from the unselected sensor's pin CSNB to
VSS, with AOUT held at 0.3, 0.6 and 0.9 V, sensor A selected at 2 and 10 pF and sensor B floating at
10 pF. The largest total capacitance (the fixture's 0.5 pF included) that keeps the least phase margin
at 55 deg, the limit, and at 60 deg, the goal:

| Pin | Sensor A | Margin kept | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| CSP | 2 pF | 55 deg | 3.77 pF | 5.41 pF | 2.83 pF |
| CSP | 2 pF | 60 deg | 2.64 pF | 3.91 pF | 1.86 pF |
| CSP | 10 pF | 55 deg | 2.65 pF | 4.00 pF | 1.81 pF |
| CSP | 10 pF | 60 deg | 1.72 pF | 2.86 pF | 1.06 pF |
| CSNB, unselected | 2 pF | 55 deg | 5.96 pF | above 10 pF | 3.88 pF |
| CSNB, unselected | 2 pF | 60 deg | 3.54 pF | 6.46 pF | 2.27 pF |
| CSNB, unselected | 10 pF | 55 deg | 3.54 pF | 6.82 pF | 2.18 pF |
| CSNB, unselected | 10 pF | 60 deg | 2.04 pF | 3.94 pF | 1.16 pF |

So a board or package must keep CSP at or under 1.8 pF to VSS, and the unselected sensor's pin at or
under 2.1 pF (the bench sweeps CSNB, and the mux draws the two sensor branches as mirror images), for
55 deg at every corner and every sensor, and at or under 1.0 pF and 1.1 pF for 60 deg. A sensor
whose plates differ should have its substrate-side plate, the one with the larger parasitic, on CSN,
where it costs period and linearity (about 0.15% of period a pF at 5 pF) but never stability. The
common electrode of a differential sensor is often that larger plate, and it then belongs on CSN as well.

## Differential and ratiometric readings

The mux has four branches, each with its own force and sense switch at the virtual ground. Sensor B
shares the common plate CSP with sensor A and has its own switched plate on CSNB. The on-chip references
are R1 (5 pF, four 1.25 pF MIM units) and R2 (2.5 pF, two of the same units), drawn in one
common-centroid array so that their ratio of 2 is set by unit matching. An unselected branch's plate
floats behind its two off switches.

| REFSEL | BSEL | Feedback capacitor |
|---|---|---|
| 0 | 0 | sensor A (CSN to CSP) |
| 0 | 1 | sensor B (CSNB to CSP) |
| 1 | 0 | R1, 5 pF |
| 1 | 1 | R2, 2.5 pF |

The count is linear in the feedback capacitor, so with R1 and R2 the counts of the two references over
the same number of periods, the count at zero capacitance is

    N0 = 2 R2 - R1

N0 holds the delay and loop terms of the period equation. With A and B the counts of the two sensors,

    C = 5 pF (A - N0) / (R1 - N0)          (ratiometric, one sensor)
    D = (A - B) / (A + B - 2 N0)           (differential, reads (C_A - C_B) / (C_A + C_B))

D cancels the current, the swing, the delays and the MIM's absolute value. C cancels everything that
drifts with temperature and supply but carries the MIM's absolute value, about 11.5% over the corners.
capfreq/model.py has both readings as functions, and they refuse counts that put R1 or A + B at or below
the offset.

As an example, at tt with C_A = 2 pF and C_B = 8 pF, a measurement of 4096 periods at 10 MHz gives
A = 51,860, B = 199,581, R1 = 126,121 and R2 = 64,213 counts (the differential bench's periods times
40,960). Then N0 = 2,305, D = -147,721 / 246,831 = -0.59847 against the true -0.6, and the ratiometric
readings are 2.0012 pF for A and 7.966 pF for B, in units of R1.

What remains in D is the converter's nonlinearity, the charge each branch's switches inject and the 1/C
part of the loop lag, L Cp / C with L near 20 ns. Cp is each branch's own capacitance on the virtual
ground (0.64 pF with a sensor selected and the fixture's 0.5 pF pin, 0.25 pF with R1, 0.17 pF with R2
at tt, model bench), so it does not cancel in N0, and D reads small at the ends of the range. That part
grows with the pins' capacitance to VSS.

| Figure | tt | ss_cold | ff_hot | Row or goal | Source |
|---|---|---|---|---|---|
| \|D\| with both sensors at 5 pF | 3.5e-5 | 0.8e-5 | 5.7e-5 | at most 2e-4 | extracted |
| Largest error of D at (5, 5), (2, 8), (3.5, 6.5), (6.5, 3.5), (8, 2) pF | 1.53e-3 | 1.54e-3 | 1.58e-3 | at most 2e-3 | extracted |
| D at (2, 8) pF (true -0.6) | -0.59847 | -0.59846 | -0.59847 | | extracted |
| D at (2, 8) pF, model | -0.59848 | -0.59836 | -0.59849 | | model |
| Largest error of D, 2 pF from each pin to VSS | 5.99e-3 | | | recorded | extracted, the bench as `make differential-pins` runs it |
| Largest error of D, 2 pF pins, model | 6.11e-3 | 6.07e-3 | 6.06e-3 | | model |
| Ratiometric 5 pF reading, drift from -40 to 85 C (ppm/C) | 1.02 | | | at most 5, tt | extracted |
| Sensor A's period, drift over the same run (ppm/C) | 27.7 | | | | extracted |
| R1 / R2, sigma over 30 mismatch seeds | 0.020% | | | goal 0.15% | extracted mux |
| R1 / R2 against 2, mux alone | 0.037% | 0.034% | 0.041% | at most 0.05% | extracted mux |
| Sensor branches' on-chip difference (fF) | 0.016 | 0.016 | 0.016 | at most 2 | extracted mux |
| Periods after a select change until within 0.05% | 2 | 2 | 2 | at most 2 | extracted |
| Reading noise at 16 periods, an estimate (ppm rms) | 204 | 174 | 241 | | model |
| Reading noise at 4096 periods, an estimate (ppm rms) | 17.0 | 16.7 | 18.3 | | model |
| Count step at 16 and 4096 periods (ppm) | 2037, 7.96 | 2041, 7.97 | 2038, 7.96 | | model |

The figures come from `signoff run signoff/capfreq.toml` on commit 28353c5, the mux's own rows from
`signoff run signoff/cap_mux.toml` in the same CI run, the 2 pF sensitivity from the differential bench
with cpin = 2e-12 on the circuits and deck of that commit (`python3 doc/plots/plots.py differential`,
whose run is the bench as `make differential-pins` runs it; that target exits non-zero because the row
then misses by design). The kit's MIM model has no temperature coefficient, so the ratiometric drift
leaves out the reference's own drift. The kit's MIM mismatch gives each 1.25 pF unit far less spread than
the 0.11% of our budget, so the ratio's spread is 0.020%.

The reading's noise is the period jitter accumulated over the measurement, not the count step. The model
sums the periods of a measurement: each decision's error moves every later edge, so N periods carry
(8N - 2) times one decision's variance, and the sources' noise is integrated over the N half-period
windows, where its flicker part grows faster than N. At 4096 periods a reading's noise is about 17 ppm,
twice its 8 ppm count step. At 16 periods the 2040 ppm count step dominates.

A change of REFSEL or BSEL between measurements is covered by the two periods that the logic discards.
The select-change bench converts on sensor A at 5 pF, raises BSEL (sensor B at 8 pF), then raises REFSEL
(R2). The period that holds the change is short or long, and at most one more period differs from the
settled one by more than 0.05%. A newly selected plate that has floated since power-up sits away from
the virtual ground, so the first whole period after selecting R2 is 13 to 20% long.

The unselected sensor floats on AOUT through its plate's capacitance to VSS. The stability bench selects
each branch in turn with both sensors at 10 pF, and sweeps the capacitance on CSP and on the unselected
pin CSNB (sensor A at 10 pF selected). The least phase margin with the fixture's 0.5 pF pins is
68.7, 74.9 and 64.4 deg at tt, ss_cold and ff_hot (extracted). The largest capacitance to VSS, the
fixture's 0.5 pF included, that keeps 55 deg at every corner is 1.81 pF on CSP and 2.18 pF on the
unselected pin, both at ff_hot with a 10 pF sensor; for 60 deg it is 1.06 pF and 1.16 pF.

![Error of D against (C_A, C_B)](plots/differential_error.png)

## Jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so jitter is an
estimate. The voltage noise at the comparator's decision is integrated from .noise runs (the comparator
with its ladder tap, referred to its input through the preamplifier, and the integrator's output) from the
oscillation frequency up to the inverse of the two delays. Each decision enters three periods with weights
1, 2 and 1, which gives sqrt 6 times one decision's error. The charge and discharge currents' noise is
integrated over each half period.

The current sources set a floor that no amplifier or comparator can lower. A white noise current of
one-sided density S_I on a ramp current I, integrated over a half period tau, moves the ramp's end by a
fraction sqrt(S_I / 2 tau) / I, and with the two half periods of a period independent

    sigma_T / T = sqrt(S_I / 2 tau) / (I sqrt 2)

The specification fixes I = 2 uA and, through the 0.6 V swing, tau = 1.5 us at 5 pF. The mirror's and the
steering's devices give 194 to 202 ppm over the corners, which by this equation is S_I near 1e-24 A2/Hz.
The 50 ppm stretch row would need S_I sixteen times lower at the same current, so the row cannot be met
by the amplifier or the comparator, whatever their noise.

| Corner | Estimate (ppm rms) | Sources alone (ppm) | Decision alone (ppm) | Noise at the decision (uV rms) | From the integrator's output (uV) | From the comparator (uV) |
|---|---|---|---|---|---|---|
| tt | 710 | 199 | 681 | 340 | 317 | 124 |
| ss_cold | 603 | 194 | 571 | 284 | 262 | 111 |
| ff_hot | 841 | 202 | 816 | 408 | 381 | 146 |

The decision column is the quadrature rest of the estimate after the sources. The decision noise is the
design's own part and a goal, not a row. It is set by the integrator's output noise, which the comparator
sees up to its own bandwidth; bringing the decision part alone to 50 ppm would take a decision about
fourteen times quieter (681 against 50 ppm at tt).

## Area

| Block | Width x height (um) | Area (um2) | View |
|---|---|---|---|
| bias_mirror | 172.5 x 97.9 | 16,886 | drawn, DRC and LVS clean |
| integrator_amp | 59.7 x 34.2 | 2,041 | drawn, DRC and LVS clean |
| comparator | 54.6 x 61.0 | 3,326 | drawn, DRC and LVS clean |
| threshold_ladder | 88.2 x 76.6 | 6,753 | drawn, DRC and LVS clean |
| steering | 35.9 x 17.7 | 635 | drawn, DRC and LVS clean |
| cap_mux | 143.4 x 135.6 | 19,452 | drawn, DRC and LVS clean |
| capfreq_test (test logic) | | 7,392 of standard cells, taps included and fill left out, in a 20,585 um2 die | OpenROAD flow, sky130_fd_sc_hd |

The block areas are the bounding boxes of their GDS from `make layout` on commit 28353c5, as their own
sign-off runs in the same CI run report them. The mux is mostly its reference array: twenty 24.85 um MIM
units (six used, fourteen dummies) take about 15,000 um2. The logic's area is the flow bench's cell area
in the sign-off run above and the die of that flow; it doubled from the 11-bit counter's 3,706 um2 with
the 18-bit counter and windows and the longer time-out. The flow routes with no violation and closes
timing with a 5% derate: setup slack 75.9 ns and hold slack 0.14 ns at the slow Liberty corner, 79.0 ns
and 0.11 ns at the fast one.

## Plots

Made by doc/plots/plots.py (`make plots`) from its own bench runs and the GDS of `make layout`.

![Period against capacitance with its fit, and the deviation from the line](plots/period_and_nonlinearity.png)

![Drift at 5 pF](plots/drift.png)

![Integrator loop gain by double injection](plots/loop_bode.png)

![Start-up from the supply ramp](plots/startup.png)

![bias_mirror layout](plots/layout_bias_mirror.png)

![integrator_amp layout](plots/layout_integrator_amp.png)

![comparator layout](plots/layout_comparator.png)

![threshold_ladder layout](plots/layout_threshold_ladder.png)

![steering layout](plots/layout_steering.png)

![cap_mux layout](plots/layout_cap_mux.png)
