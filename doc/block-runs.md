# Block runs

These runs sit outside CI. Each is a make target that calls `signoff sim` on a bench of the models
configuration, so every figure below comes from ngspice on the schematic netlists (with estimated wire loads)
at the named corner. The figures were made by `make block-runs` on the schematic of commit 36f6cee.

## Comparator on a ramp

`make comparator-ramp`. The comparator alone, with IB from a 2 uA bench sink, VTH through 20 kOhm and 200 fF,
AOUT as a ramp through 100 Ohm, and both outputs loaded with 30 fF and a kit inverter. The delay runs from
the threshold crossing to OUT at VDD/2.

| Corner | t_up at 0.2 / 0.4 / 1 V/us (ns) | t_dn at 0.2 / 0.4 / 1 V/us (ns) | Offset at 0.9 / 0.3 V (mV) |
|---|---|---|---|
| tt, -40 C | 6.11 / 5.69 / 5.23 | 6.17 / 5.52 / 4.68 | 0.015 / 0.015 |
| tt, 27 C | 6.86 / 6.32 / 5.76 | 6.83 / 6.17 / 5.26 | 0.035 / 0.035 |
| tt, 85 C | 7.56 / 6.84 / 6.18 | 7.01 / 6.50 / 5.63 | 0.095 / 0.105 |
| ss_cold | 6.25 / 5.87 / 5.35 | 6.79 / 5.99 / 5.04 | -0.025 / -0.035 |
| ff_hot | 8.96 / 7.46 / 6.33 | 4.58 / 5.23 / 5.07 | 0.435 / 0.484 |

At ff_hot the offset of about 0.45 mV shows in the delays (0.45 mV is 1.1 ns on a 0.4 V/us ramp) and cancels
in t_up + t_dn. Every ramp switched OUT exactly once. The comparator draws 38 to 49 uA, depending on OUT.

In the converter the delay is longer than on this bench, because the comparator's input pair couples its
tail onto VTH. The conversion run at tt showed 13 ns from the upper crossing to OSC before the tap hold
capacitors and the OUTB-first output order went in (see the failure notes).

## Bias mirror at real loads

`make mirror-check`. IUP and IDN each through an nfet_01v8 switch to 0.6 V, IB_AMP and IB_CMP each into a
low-Vt PMOS diode, IREF from the bench source.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IUP, IDN (uA) | 1.9940, 1.9932 | 1.9930, 1.9927 | 1.9959, 1.9936 |
| IB_AMP, IB_CMP (uA) | 1.9933 | 1.9927 | 1.9938 |
| Output resistance, IUP / IDN (MOhm) | 830 / 1429 | 538 / 1676 | 1069 / 948 |
| Cascode Vds, NMOS XMNC1 to XMNC5 (V) | 0.38 0.29 0.84 0.91 0.91 | 0.46 0.32 0.52 0.57 0.57 | 0.31 0.26 1.15 1.24 1.24 |
| Cascode Vds, PMOS XMPC1 / XMPC2 (V) | 0.40 / 0.95 | 0.63 / 0.81 | 0.21 / 1.09 |
| IREF pin (V) | 0.686 | 0.730 | 0.649 |
| Supply current (uA) | 12.05 | 12.04 | 12.06 |

The outputs sit about 0.35% under 2 uA, since the bench's 100 MOhm shunt takes that share of IREF. The same
bench ramps the supply and reads the currents again at 35 to 40 us. They match the operating point.

## Integrator loop with ideal feedback

`make amp-loop`. The amplifier alone in the integrator configuration with an ideal feedback capacitor,
1.5 pF on INN and an estimated output load. The loop is broken at INN. The least margin over AOUT at 0.3,
0.6 and 0.9 V is given.

| Corner | Feedback | Phase margin (deg) | Crossover (MHz) | DC gain, least (dB) | Tail / second stage (uA) |
|---|---|---|---|---|---|
| tt | 2 pF | 81.8 | 17.2 | 65.5 | 10.6 / 48.4 |
| tt | 10 pF | 72.6 | 25.0 | 65.5 | 10.6 / 48.4 |
| ss_cold | 2 pF | 100.8 | 22.2 | 67.5 | 10.0 / 50.1 |
| ss_cold | 10 pF | 88.0 | 40.6 | 67.5 | 10.0 / 50.1 |
| ff_hot | 2 pF | 74.0 | 16.8 | 61.4 | 11.1 / 48.9 |
| ff_hot | 10 pF | 62.8 | 23.6 | 61.4 | 11.1 / 48.9 |

The converter's own stability bench, with the real mux, comparator and steering, gives more margin because
INN carries less than 1.5 pF there.

## Threshold at the upper crossing

`make threshold-check`. The whole converter at 5 pF and ss_cold. VTH just before AOUT reaches 0.85 V on its
way up is 0.8988 V at each of the three upper crossings, so the 0.9 V path of the selector has settled.
AOUT peaks at 0.905 V and falls to 0.293 V.
