# labcapfreq datasheet

labcapfreq converts a 2 to 10 pF sensing capacitor into the period of a square wave, 0.6 us/pF, for a
humidity and pressure sensor chip on SKY130 at 1.62 to 1.98 V and -40 to 85 C. The sensor is the feedback
capacitor of an integrator that a steered 2 uA current ramps between 0.3 and 0.9 V. A comparator reverses
the current and swaps the threshold at each crossing, so the period is

    T = 2 C [1 + (1 + Cp/C)/A0] dV / I + 2 (t_up + t_dn) + 4 / (beta wu)

with dV = 0.6 V from a resistor string on the 1.2 V reference and I the 2 uA reference current. In
production test REFSEL selects an on-chip 5 pF MIM capacitor in place of the sensor, and a small counter
returns the number of 10 MHz clocks in 16 periods and a pass flag against a window on pins. Nothing is
trimmed, so every error below is before trim.

```
 IREF ─► bias_mirror ─► IUP, IDN ─► steering ─► IFORCE ─► cap_mux ─► INN ─► integrator_amp ─► AOUT ─┬─► comparator INP
              │ IB_AMP, IB_CMP         ▲ CH, CHB            │ sensor or 5 pF MIM            ▲ INP         │        │ OUT, OUTB
 VREF ─► threshold_ladder ── VMID ─────┼────────────────────┼───────────────────────────────┘             │        ▼
              ▲ SEL, SELB    VTH ──────┼────────────────────┼─────────────────────► comparator INN        │   OSC ─► capfreq_test
              └────────────────────────┴── OUT, OUTB        └── other plate of both capacitors = AOUT = CSP pin
```

## Where the figures come from

Every figure is from `signoff run signoff/capfreq.toml` on commit 481154e, unless a line says otherwise.
"Extracted" means the converter at transistor level with integrator_amp, comparator, bias_mirror,
threshold_ladder and steering drawn and capacitance-extracted, and cap_mux and the top level's wires
schematic with estimated wire loads. "Model" means capfreq/model.py with its parameters from
block runs at the same corner. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The bench drives VREF through
200 Ohm, IREF with 100 MOhm and 1 pF to VSS, and the clock through 50 Ohm with 1 ns edges.

## Pins

| Pin | Type | Direction | Limits and notes |
|---|---|---|---|
| VDD | supply | in | 1.62 to 1.98 V |
| VSS | ground | in | 0 V |
| VREF | analog | in | 1.2 V from at most 200 Ohm; the string draws about 10 uA |
| IREF | analog current | in | 2 uA into the pin from a source of 100 MOhm or more |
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
| window_low, window_high | in | 11 | lowest and highest passing count, both inclusive |
| count | out | 11 | clocks in 16 oscillator periods, saturating at 2047 |
| done | out | 1 | measurement finished; falls with start |
| pass | out | 1 | count inside the window, with no time-out and no overflow |

A measurement discards two oscillator periods after start is seen, counts clocks over the next 16 and
holds count and pass until start falls. A flat oscillator ends by a time-out of 4095 clocks with pass low.

## Electrical characteristics

At 5 pF unless stated. Min and max are over the three corners; a row that the specification states at
typical has one figure.

| Parameter | Min | Typ (tt) | Max | Limit | Source |
|---|---|---|---|---|---|
| Period at 5 pF (us) | 3.0588 (ss_cold) | 3.0650 | 3.0642 (ff_hot) | 2.91 to 3.09 at tt | extracted; ss_cold and ff_hot from `signoff sim` of the conversion bench at that corner on commit 001b2b7 |
| Nonlinearity over 2 to 10 pF, best-fit line (% FS) | 0.0135 (ff_hot) | 0.0169 | 0.0221 (ss_cold) | 0.5 | extracted |
| Period sigma, 30 mismatch seeds | | 0.29% | | 0.6% | extracted |
| Period change, 1.62 to 1.98 V | | 0.209% | | 0.3% | extracted |
| Drift, -40 to 85 C, box method (ppm/C) | | 36.9 | | 60 | extracted |
| Supply power (uW) | | 237.8 | | 300 | extracted |
| Start-up to the first period within 1% (us) | 15.0 (ff_hot) | 15.3 | 17.8 (ss_cold) | 20 | extracted |
| Integrator phase margin, 2 and 10 pF, least case (deg) | 62.2 (ff_hot) | 66.6 | 72.5 (ss_cold) | 55 | extracted |
| Integrator gain margin, least case (dB) | 19.6 (ff_hot) | 21.7 | 23.7 (ss_cold) | goal 10 | extracted |
| Loop crossover, AOUT at 0.6 V (MHz) | 20.0 | 20.0 to 24.2 | 25.6 | | extracted |
| Model period against the transistors (%) | 0.001 (tt) | 0.001 | 0.021 (ss_cold) | 0.5 | model and extracted |
| Nonlinearity predicted by the model (% FS) | 0.0111 (ff_hot) | 0.0142 | 0.0222 (ss_cold) | 0.2, stretch | model |
| Period jitter, an estimate from .noise (ppm rms) | 620 (ss_cold) | 733 | 871 (ff_hot) | 50, stretch, not met | model |
| Production count, reference selected, 10 pF sensor fitted | 434 (ff_hot) | 490 | 549 (ss_cold) | pass high at every corner, tt within 3% of 480 | extracted with the logic in d_cosim |
| Production count against 16 periods of the same waveform (counts) | 0.18 | 0.24 | 0.24 | 1 | extracted with the logic in d_cosim |
| Time from the supply ramp to done (us) | 54.6 (ff_hot) | 64.5 | 77.4 (ss_cold) | within the 100 us run | extracted with the logic in d_cosim |

The period at typical is 65 ns above the nominal 3.0 us. The model splits it into 34 ns of comparator
delay (7.8 ns at the upper threshold and 9.2 ns at the lower one, each counted twice), 25 ns of loop lag
and 6 ns from the measured swing and current (599.0 mV and 1.9936 uA) and finite gain. The delay and
lag terms do not depend on C, so they sit in the offset of the best-fit line, and the production window
has to allow for them.

### Model parameters

The model bench simulates each block at the corner and then the whole converter at 5 pF in the same run.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| dV_eff, trip point to trip point (mV) | 599.0 | 599.1 | 598.9 |
| I_eff, harmonic mean of the two sources (uA) | 1.9936 | 1.9928 | 1.9946 |
| A0, differential (dB) | 68.8 | 70.2 | 65.1 |
| Unity-gain frequency (MHz) | 28.4 | 29.7 | 28.8 |
| Cp at the virtual ground, sensor pin included (pF) | 0.60 | 0.67 | 0.59 |
| t_up, t_dn on the 5 pF ramp (ns) | 7.8, 9.2 | 6.8, 7.1 | 8.2, 9.5 |
| Model period (us) | 3.0651 | 3.0595 | 3.0643 |
| Transistor period (us) | 3.0651 | 3.0588 | 3.0642 |

## Production window

The MIM capacitors move with the process corner, so the reference's count does too: 434 at ff_hot, 490 at
tt and 549 at ss_cold (production bench). The window pins should be driven with 420 (window_low) and 570
(window_high), which passes a good die at every corner with 14 and 21 counts to spare. The 3% accuracy
(466 to 494 around 480) holds at typical only; the typical count is 2.1% above 480 because of the delay
terms above. A die counting outside 420 to 570, a flat oscillator (time-out) or a counter overflow fails.

## Sensor pins

The sensor's own parasitics bend the line through the 1/C part of the loop lag. From the linearity bench,
over the three corners:

| Sensor case | Nonlinearity over 2 to 10 pF (% FS) |
|---|---|
| 0.5 pF from each pin to VSS (the standard bench) | 0.0135 to 0.0221 |
| 2 pF from each pin to VSS | 0.070 to 0.077 |
| 1 kOhm in series with the sensor | 0.017 to 0.022 |

### Application note: which plate goes where

The two sensor pins are not alike. CSN is the integrator's virtual ground. A parasitic there is charged
through the loop at every reversal of the current, so it lengthens the period and bends the line. CSP is
the integrator's output, AOUT. It is driven by the amplifier, so a parasitic there hardly moves the
period, but it loads the second stage and costs phase margin. With 10 pF more on one pin (the fixture's
0.5 pF on each pin stays), the 5 pF period moves by:

| 10 pF more on | tt | ss_cold | ff_hot |
|---|---|---|---|
| CSN | +1.52% | +1.45% | +1.53% |
| CSP | +0.042% | +0.031% | +0.057% |

The stability bench sweeps the capacitance from CSP to VSS with AOUT held at 0.3, 0.6 and 0.9 V and the
feedback capacitor at 2 and 10 pF. The largest total capacitance on CSP (the fixture's 0.5 pF included)
that keeps the least phase margin at 55 deg, the limit, and at 60 deg, the goal:

| Sensor | Margin kept | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 2 pF | 55 deg | 2.61 pF | 3.60 pF | 1.96 pF |
| 2 pF | 60 deg | 1.81 pF | 2.64 pF | 1.31 pF |
| 10 pF | 55 deg | 1.76 pF | 2.67 pF | 1.22 pF |
| 10 pF | 60 deg | 1.14 pF | 1.87 pF | 0.71 pF |

So a board or package must keep CSP at or under 1.2 pF to VSS for 55 deg at every corner and every
sensor, and at or under 0.7 pF for 60 deg, which the fixture's 0.5 pF already takes most of. A sensor
whose plates differ should have its substrate-side plate, the one with the larger parasitic, on CSN,
where it costs period and linearity (about 0.15% of period a pF at 5 pF) but never stability. The
common electrode of a differential sensor is often that larger plate, and it then belongs on CSN as well.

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
| tt | 733 | 199 | 705 | 352 | 330 | 124 |
| ss_cold | 620 | 194 | 589 | 293 | 272 | 111 |
| ff_hot | 871 | 202 | 847 | 423 | 397 | 146 |

The decision column is the quadrature rest of the estimate after the sources. The decision noise is the
design's own part and a goal, not a row. It is set by the integrator's output noise, which the comparator
sees up to its own bandwidth; bringing the decision part alone to 50 ppm would take a decision about
fourteen times quieter (705 against 50 ppm at tt).

## Area

| Block | Width x height (um) | Area (um2) | View |
|---|---|---|---|
| bias_mirror | 172.5 x 97.9 | 16,886 | drawn, DRC and LVS clean |
| integrator_amp | 59.2 x 32.2 | 1,906 | drawn, DRC and LVS clean |
| comparator | 54.6 x 61.0 | 3,326 | drawn, DRC and LVS clean |
| threshold_ladder | 88.2 x 76.6 | 6,753 | drawn, DRC and LVS clean |
| steering | 35.9 x 17.7 | 635 | drawn, DRC and LVS clean |
| cap_mux | | | schematic |
| capfreq_test (test logic) | | 3,706 of standard cells, taps included and fill left out, in a 10,039 um2 die | OpenROAD flow, sky130_fd_sc_hd |

The block areas are the bounding boxes of their GDS from `make layout` on commit 481154e, as their own
sign-off runs (`signoff run signoff/BLOCK.toml` on commit 001b2b7, whose layout scripts are the same)
report them. The logic's area is the flow bench's cell area in the sign-off run above and the die of that
flow. The flow routes with no violation and closes timing with a 5% derate: setup slack 76.7 ns and hold
slack 0.38 ns at the slow Liberty corner, 79.2 ns and 0.20 ns at the fast one.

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
