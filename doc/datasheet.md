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

Every figure is from `signoff run signoff/capfreq.toml` on commit b9c10e5, whose circuits are those of
commit 05e9f66, unless a line says otherwise. The jitter figures are from the model bench alone
(`signoff sim signoff/capfreq.toml model` at each corner) on commit 4f623ff, which changed only how the
model integrates noise between its two frequency bounds. "Extracted" means the converter at transistor level with
integrator_amp, comparator and bias_mirror drawn and capacitance-extracted, and threshold_ladder, steering
and cap_mux schematic with estimated wire loads. "Model" means capfreq/model.py with its parameters from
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
| CSN | analog | in/out | sensor plate at the virtual ground, 0.6 V; 2 to 10 pF to CSP |
| CSP | analog | in/out | sensor plate on the integrator output, 0.3 to 0.9 V triangle |
| REFSEL | digital | in | high (VDD) selects the on-chip 5 pF reference, low the sensor |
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
| Period at 5 pF (us) | 3.0637 (ss_cold) | 3.0706 | 3.0721 (ff_hot) | 2.91 to 3.09 at tt | extracted; ss_cold and ff_hot from the model bench's own 5 pF run |
| Nonlinearity over 2 to 10 pF, best-fit line (% FS) | 0.0099 | 0.0099 | 0.0168 (ff_hot) | 0.5 | extracted |
| Period sigma, 30 mismatch seeds | | 0.24% | | 0.6% | extracted |
| Period change, 1.62 to 1.98 V | | 0.152% | | 0.3% | extracted |
| Drift, -40 to 85 C, box method (ppm/C) | | 38.3 | | 60 | extracted |
| Supply power (uW) | | 236.9 | | 300 | extracted |
| Start-up to the first period within 1% (us) | 14.9 (tt) | 14.9 | 17.3 (ss_cold) | 20 | extracted |
| Integrator phase margin, 2 and 10 pF, least case (deg) | 60.5 (ff_hot) | 65.0 | 70.9 (ss_cold) | 55 | extracted |
| Integrator gain margin, least case (dB) | 18.3 (ff_hot) | 20.3 | 22.4 (ss_cold) | goal 10 | extracted |
| Loop crossover, AOUT at 0.6 V (MHz) | 19.9 | 19.9 to 24.1 | 25.6 | | extracted |
| Model period against the transistors (%) | 0.005 (tt) | 0.005 | 0.035 (ss_cold) | 0.5 | model and extracted |
| Nonlinearity predicted by the model (% FS) | 0.0103 (tt) | 0.0103 | 0.0128 (ss_cold) | 0.2, stretch | model |
| Period jitter, an estimate from .noise (ppm rms) | 603 (ss_cold) | 728 | 844 (ff_hot) | 50, stretch, not met | model, commit 4f623ff |
| Production count, reference selected, 10 pF sensor fitted | 435 (ff_hot) | 491 | 550 (ss_cold) | pass high at every corner, tt within 3% of 480 | extracted with the logic in d_cosim |
| Production count against 16 periods of the same waveform (counts) | 0.04 | 0.13 | 0.43 | 1 | extracted with the logic in d_cosim |
| Time from the supply ramp to done (us) | 54.7 (ff_hot) | 64.2 | 73.6 (ss_cold) | within the 100 us run | extracted with the logic in d_cosim |

The period at typical is 71 ns above the nominal 3.0 us. The model splits it into 40 ns of comparator
delay (9.2 ns at the upper threshold and 10.6 ns at the lower one, each counted twice), 25 ns of loop lag,
5 ns from the measured swing and current (599.0 mV and 1.9936 uA) and 1 ns of finite gain. The delay and
lag terms do not depend on C, so they sit in the offset of the best-fit line, and the production window
has to allow for them.

### Model parameters

The model bench simulates each block at the corner and then the whole converter at 5 pF in the same run.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| dV_eff, trip point to trip point (mV) | 599.0 | 599.1 | 598.8 |
| I_eff, harmonic mean of the two sources (uA) | 1.9936 | 1.9929 | 1.9946 |
| A0, differential (dB) | 69.1 | 70.7 | 65.3 |
| Unity-gain frequency (MHz) | 28.3 | 29.6 | 28.7 |
| Cp at the virtual ground, sensor pin included (pF) | 0.60 | 0.67 | 0.59 |
| t_up, t_dn on the 5 pF ramp (ns) | 9.2, 10.6 | 8.2, 8.4 | 9.6, 11.8 |
| Model period (us) | 3.0708 | 3.0648 | 3.0718 |
| Transistor period (us) | 3.0706 | 3.0637 | 3.0721 |

## Production window

The MIM capacitors move with the process corner, so the reference's count does too: 435 at ff_hot, 491 at
tt and 550 at ss_cold (production bench). The window pins should be driven with 420 (window_low) and 570
(window_high), which passes a good die at every corner with 15 and 20 counts to spare. The 3% accuracy
(466 to 494 around 480) holds at typical only; the typical count is 2.3% above 480 because of the delay
terms above. A die counting outside 420 to 570, a flat oscillator (time-out) or a counter overflow fails.

## Sensor pins

The sensor's own parasitics bend the line through the 1/C part of the loop lag. From the linearity bench,
over the three corners:

| Sensor case | Nonlinearity over 2 to 10 pF (% FS) |
|---|---|
| 0.5 pF from each pin to VSS (the standard bench) | 0.0099 to 0.0168 |
| 2 pF from each pin to VSS | 0.065 to 0.072 |
| 1 kOhm in series with the sensor | 0.0098 to 0.031 |

## Jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so jitter is an
estimate. The voltage noise at the comparator's decision is integrated from .noise runs (the comparator
with its ladder tap, referred to its input through the preamplifier, and the integrator's output) from the
oscillation frequency up to the inverse of the two delays. Each decision enters three periods with weights
1, 2 and 1, which gives sqrt 6 times one decision's error. The charge and discharge currents' noise is
integrated over each half period. At tt the decision noise is 350 uV rms, 329 uV of it at the integrator's
output, which gives about 700 ppm; the sources alone give 200 ppm. The stretch row of 50 ppm is not met
at any corner (603 to 844 ppm). The cause is the integrator's output noise, which the comparator sees up to
its own bandwidth, and behind it the current sources' noise, which alone is four times the row. Meeting it
would take both a decision about fifteen times quieter and quieter sources.

## Area

| Block | Area (um2) | View |
|---|---|---|
| bias_mirror | 27,473 | drawn, DRC and LVS clean |
| integrator_amp | 2,499 | drawn, DRC and LVS clean |
| comparator | 7,940 | drawn, DRC and LVS clean |
| threshold_ladder, steering, cap_mux | not drawn | schematic |
| capfreq_test (test logic) | 3,706 of standard cells, taps included and fill left out, in a 10,039 um2 die | OpenROAD flow, sky130_fd_sc_hd |

The block areas are from their own sign-off runs (`signoff run signoff/BLOCK.toml`) on commit d015e48,
whose layout scripts are unchanged. The logic's area is the flow bench's cell area in the sign-off run
above and the die of that flow. The flow routes with no violation and closes timing with a 5% derate:
setup slack 76.7 ns and hold slack 0.38 ns at the slow Liberty corner, 79.2 ns and 0.20 ns at the fast one.

## Plots

Made by doc/plots/plots.py (`make plots`) from its own bench runs and the GDS of `make layout`.

![Period against capacitance with its fit, and the deviation from the line](plots/period_and_nonlinearity.png)

![Drift at 5 pF](plots/drift.png)

![Integrator loop gain by double injection](plots/loop_bode.png)

![Start-up from the supply ramp](plots/startup.png)

![bias_mirror layout](plots/layout_bias_mirror.png)

![integrator_amp layout](plots/layout_integrator_amp.png)

![comparator layout](plots/layout_comparator.png)
