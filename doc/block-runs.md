# Block runs

These runs sit outside CI. Each is a make target that calls `signoff sim` on a bench of the converter's
configuration, so every figure below comes from ngspice at the named corner, with integrator_amp,
comparator and bias_mirror drawn and extracted and the other blocks schematic. The figures were made by
`make block-runs` on the circuits of commit 05e9f66.

## Comparator on a ramp

`make comparator-ramp`. The drawn comparator alone, with IB from a 2 uA bench sink, VTH through 20 kOhm and
200 fF, AOUT as a ramp through 100 Ohm, and both outputs loaded with 30 fF and a kit inverter. The delay
runs from the threshold crossing to OUT at VDD/2.

| Corner | t_up at 0.2 / 0.4 / 1 V/us (ns) | t_dn at 0.2 / 0.4 / 1 V/us (ns) | Mean at 0.4 V/us (ns) | Offset at 0.9 V (mV) |
|---|---|---|---|---|
| tt, -40 C | 8.84 / 8.27 / 7.66 | 8.69 / 7.70 / 6.61 | 7.99 | -0.015 |
| tt, 27 C | 9.77 / 9.08 / 8.23 | 9.38 / 8.36 / 7.15 | 8.72 | 0.015 |
| tt, 85 C | 10.48 / 9.66 / 8.73 | 9.60 / 8.68 / 7.48 | 9.17 | 0.066 |
| ss_cold | 9.02 / 8.48 / 7.87 | 9.50 / 8.38 / 7.24 | 8.43 | -0.075 |
| ff_hot | 11.54 / 9.94 / 8.72 | 7.53 / 7.53 / 6.85 | 8.73 | 0.375 |

At ff_hot the offset of about 0.4 mV shows in the delays (0.4 mV is 1 ns on a 0.4 V/us ramp) and cancels
in t_up + t_dn. Every ramp switched OUT exactly once. The schematic of the same circuit, which carries no
wire loads since the block was drawn, gives 5.06 and 4.68 ns at tt on 0.4 V/us
(`signoff sim signoff/capfreq.toml comparator_ramp --corner tt --schematic`). The difference is the
drawn block's wiring on its fast nodes (see the failure notes).

## Bias mirror at real loads

`make mirror-check`. IUP and IDN each through an nfet_01v8 switch to 0.6 V, IB_AMP and IB_CMP each into a
low-Vt PMOS diode, IREF from the bench source.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IUP, IDN (uA) | 1.9940, 1.9931 | 1.9930, 1.9927 | 1.9957, 1.9935 |
| IB_AMP, IB_CMP (uA) | 2.0028 | 1.9924 | 2.0109 |
| Output resistance, IUP / IDN (MOhm) | 819 / 2273 | 522 / 2622 | 1071 / 1527 |
| Cascode Vds, NMOS XMNC1 to XMNC5 (V) | 0.38 0.29 0.84 0.91 0.91 | 0.46 0.32 0.52 0.57 0.57 | 0.32 0.26 1.15 1.24 1.24 |
| Cascode Vds, PMOS XMPC1 / XMPC2 (V) | 0.41 / 0.95 | 0.63 / 0.81 | 0.21 / 1.09 |
| IREF pin (V) | 0.688 | 0.730 | 0.653 |
| Supply current (uA) | 12.06 | 12.03 | 12.09 |

The outputs that set the period sit about 0.35% under 2 uA, since the bench's 100 MOhm shunt takes that
share of IREF. The same bench ramps the supply and reads the currents again at 35 to 40 us. They match the
operating point.

## Integrator loop with ideal feedback

`make amp-loop`. The drawn amplifier alone in the integrator configuration with an ideal feedback
capacitor, 1.5 pF on INN and an estimated output load, the loop broken at the amplifier's gate by a large
inductor and an AC source. This break leaves the amplifier's input capacitance off INN, so it is a block
check only; the converter's own stability bench breaks the loop with every load kept. The least margin
over AOUT at 0.3, 0.6 and 0.9 V is given.

| Corner | Feedback | Phase margin (deg) | Crossover (MHz) | DC gain, least (dB) | Supply (uA) |
|---|---|---|---|---|---|
| tt | 2 pF | 69.1 | 15.3 | 66.0 | 64.4 |
| tt | 10 pF | 56.8 | 21.3 | 66.0 | 64.4 |
| ss_cold | 2 pF | 74.1 | 16.3 | 68.2 | 64.5 |
| ss_cold | 10 pF | 63.3 | 23.1 | 68.2 | 64.5 |
| ff_hot | 2 pF | 65.6 | 15.2 | 61.7 | 66.4 |
| ff_hot | 10 pF | 52.5 | 20.9 | 61.7 | 66.4 |

Its loads and break differ from the converter's, so its margins are not the loop's. The converter's own
stability bench gives at least 60.5 deg at ff_hot with 10 pF.

## Threshold at the upper crossing

`make threshold-check`. The whole converter at 5 pF and ss_cold. VTH just before AOUT reaches 0.85 V on its
way up is 0.8989 V at each of the three upper crossings, so the 0.9 V path of the selector has settled.
AOUT peaks at 0.908 V and falls to 0.291 V.

## Matching under a linear gradient

`make gradient`, on commit 001b2b7. Every drawn transistor of the mirror, the amplifier and the comparator
gets a DC source in series with its gate of 10 mV/mm times its distance from the block's centre (positive
for nfets, negative for pfets, so the threshold magnitude of both rises with x or y). The source's position
is the drawn part's own, read from the positions file that each layout script writes, and a schematic
device drawn as several parts is split into them. Each direction runs at +g and -g, and half the
difference is printed, so that the square-law term and the systematic offset drop out. The arrangement of
commit 52b050d is redrawn from that commit's layout scripts. The mirror's outputs are in % of IREF with
every output at 0.6 V, the amplifier's offset is that of a unity-gain follower at 0.6 V, and the
comparator's is its trip point against 0.9 V and 0.3 V. All runs are at tt.

| Block, figure | 52b050d, along x | 52b050d, along y | Now, along x | Now, along y |
|---|---|---|---|---|
| bias_mirror, IUP (%) | -1.2185 | -0.0002 | -0.0020 | 0.0000 |
| bias_mirror, IDN (%) | +0.4390 | 0.0000 | 0.0000 | 0.0000 |
| bias_mirror, IB_AMP (%) | +0.8155 | +0.0350 | +0.0002 | 0.0000 |
| bias_mirror, IB_CMP (%) | -0.8350 | +0.0350 | -0.0003 | 0.0000 |
| integrator_amp, offset (mV) | -0.0584 | +0.0003 | -0.0021 | -0.0004 |
| comparator, offset at 0.9 V (mV) | +0.0210 | +0.0009 | -0.0050 | +0.0010 |
| comparator, offset at 0.3 V (mV) | +0.0237 | 0.0000 | -0.0050 | +0.0010 |

In the one-row mirror of 52b050d each output's error was set by the distance of its unit from the
reference along the row, up to 1.2% of IUP at this gradient. In the common-centroid arrays every output
shares the reference's centroid, and the largest figure left is 0.002% of IREF. The amplifier's pair and
load arrays cut its gradient offset by a factor of 28. The comparator's input pair was ABBA in 52b050d too.
Its gain pair and loads, which stood side by side there, are now common-centroid arrays, and its offset
under the gradient fell from 0.02 to 0.005 mV. No run splits that figure between the arrays. The gradient is put on transistor gates only, so the load resistors' arrangement
does not enter these figures.

## Bias at the end of the first period

The conversion and linearity decks start from a transient, because their operating point converges only
through ngspice's fallback. Both print each block's supply current, averaged over the first full period,
and the bias nodes at its end. The figures below are from the conversion bench at 5 pF on commit 001b2b7:
tt from the sign-off run, ss_cold and ff_hot from `signoff sim signoff/capfreq.toml conversion --corner
CORNER --samples 0`. The linearity bench's 2 and 10 pF runs in the sign-off run agree with them within
0.5 mV and 0.2 uA. The presets are the sizing run's potentials, which hold at ss_cold only, so only that
column is compared.

| Node or block | Preset, ss_cold | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| IREF (V) | 0.73 | 0.7306 | 0.6883 | 0.6530 |
| NCAS (V) | 1.00 | 1.0026 | 0.9921 | 0.9766 |
| PCAS (V) | 0.60 | 0.5994 | 0.9108 | 1.2142 |
| VNULL (V) | 0.05 | 0.0496 | 0.1684 | 0.2929 |
| VMID (V) | 0.60 | 0.5992 | 0.5991 | 0.5989 |
| bias_mirror, from VDD (uA) | | 8.03 | 8.05 | 8.06 |
| integrator_amp, from VDD (uA) | | 63.7 | 63.8 | 66.0 |
| comparator, from VDD (uA) | | 56.0 | 59.2 | 62.2 |
| threshold_ladder, from VREF (uA) | | 9.09 | 9.98 | 11.24 |
| steering, from VDD (uA) | | 1.00 | 1.00 | 1.00 |
| cap_mux, from VDD (uA) | | 0.000004 | 0.000004 | 0.00003 |

At ss_cold every node is within 3 mV of its preset, so none floats or settles on a wrong branch. At tt and
ff_hot PCAS hangs below the higher VDD by the PMOS cascode's gate drive, which shrinks at the fast
corner, and VNULL follows the replica of the second stage's gate. The ladder's current follows the
res_high_po corner.
