# Block runs

These runs sit outside CI. Each is a make target that calls `signoff sim` on a bench of the converter's
configuration, so every figure below comes from ngspice at the named corner, with integrator_amp,
comparator, bias_mirror, threshold_ladder and steering drawn and extracted and cap_mux schematic. The
figures of the first four sections were made by `make block-runs` on commit a2a1aa8, whose circuits are
those of commit 001b2b7.

## Comparator on a ramp

`make comparator-ramp`. The drawn comparator alone, with IB from a 2 uA bench sink, VTH through 20 kOhm and
200 fF, AOUT as a ramp through 100 Ohm, and both outputs loaded with 30 fF and a kit inverter. The delay
runs from the threshold crossing to OUT at VDD/2.

| Corner | t_up at 0.2 / 0.4 / 1 V/us (ns) | t_dn at 0.2 / 0.4 / 1 V/us (ns) | Mean at 0.4 V/us (ns) | Offset at 0.9 V (mV) |
|---|---|---|---|---|
| tt, -40 C | 7.58 / 7.10 / 6.73 | 7.34 / 6.55 / 5.81 | 6.82 | -0.015 |
| tt, 27 C | 8.15 / 7.66 / 7.03 | 8.01 / 7.13 / 6.16 | 7.40 | -0.005 |
| tt, 85 C | 8.52 / 8.00 / 7.31 | 8.29 / 7.44 / 6.41 | 7.72 | 0.015 |
| ss_cold | 7.70 / 7.14 / 6.77 | 7.59 / 6.82 / 6.15 | 6.98 | -0.005 |
| ff_hot | 8.16 / 7.66 / 7.13 | 7.93 / 7.17 / 6.17 | 7.41 | 0.016 |

The one-row comparator took 8.72 ns at tt on 0.4 V/us, and 8.43 and 8.73 ns at ss_cold and ff_hot, in
the same runs on commit 05e9f66. The schematic of the present circuit, which carries no wire loads since the block
was drawn, gives 4.87 ns at tt (`signoff sim signoff/comparator.toml comparator_ramp --corner tt
--schematic`). The rest is the drawn block's wiring and the split of its loads into halves (see the
failure notes and the attempt record for the comparator's delay). The plan's budget is 6 ns.

## Bias mirror at real loads

`make mirror-check`. IUP and IDN each through an nfet_01v8 switch to 0.6 V, IB_AMP and IB_CMP each into a
low-Vt PMOS diode, IREF from the bench source.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IUP, IDN (uA) | 1.9940, 1.9931 | 1.9930, 1.9927 | 1.9957, 1.9935 |
| IB_AMP, IB_CMP (uA) | 1.9952 | 1.9852 | 2.0031 |
| Output resistance, IUP / IDN (MOhm) | 810 / 2270 | 517 / 2619 | 1056 / 1526 |
| Cascode Vds, NMOS XMNC1 to XMNC5 (V) | 0.38 0.29 0.84 0.91 0.91 | 0.46 0.32 0.52 0.57 0.57 | 0.32 0.26 1.15 1.24 1.24 |
| Cascode Vds, PMOS XMPC1 / XMPC2 (V) | 0.41 / 0.95 | 0.63 / 0.81 | 0.21 / 1.09 |
| IREF pin (V) | 0.688 | 0.731 | 0.653 |
| Supply current (uA) | 12.04 | 12.01 | 12.07 |

The outputs that set the period sit about 0.35% under 2 uA, since the bench's 100 MOhm shunt takes that
share of IREF. IB_AMP and IB_CMP come from the L = 11.5 um bias units, which track the L = 15 um units
of IUP and IDN within 0.4% (0.39% low at ss_cold). The same bench ramps the supply and reads the currents again at 35 to 40 us. They match the
operating point.

## Integrator loop with ideal feedback

`make amp-loop`. The drawn amplifier alone in the integrator configuration with an ideal feedback
capacitor, 1.5 pF on INN and an estimated output load, the loop broken at the amplifier's gate by a large
inductor and an AC source. This break leaves the amplifier's input capacitance off INN, so it is a block
check only; the converter's own stability bench breaks the loop with every load kept. The least margin
over AOUT at 0.3, 0.6 and 0.9 V is given.

| Corner | Feedback | Phase margin (deg) | Crossover (MHz) | DC gain, least (dB) | Supply (uA) |
|---|---|---|---|---|---|
| tt | 2 pF | 70.1 | 15.3 | 65.7 | 64.4 |
| tt | 10 pF | 58.2 | 21.4 | 65.7 | 64.4 |
| ss_cold | 2 pF | 75.1 | 16.3 | 67.7 | 64.5 |
| ss_cold | 10 pF | 64.7 | 23.3 | 67.7 | 64.5 |
| ff_hot | 2 pF | 66.7 | 15.3 | 61.5 | 66.4 |
| ff_hot | 10 pF | 53.9 | 21.1 | 61.5 | 66.4 |

Its loads and break differ from the converter's, so its margins are not the loop's. The converter's own
stability bench gives at least 62.2 deg at ff_hot with 10 pF.

## Threshold at the upper crossing

`make threshold-check`. The whole converter at 5 pF and ss_cold. VTH just before AOUT reaches 0.85 V on its
way up is 0.8988 V at each of the three upper crossings, so the 0.9 V path of the selector has settled.
AOUT peaks at 0.907 V and falls to 0.292 V.

## Matching under a linear gradient

`make gradient`, on commit 001b2b7, and again on commit 6630507 after the amplifier's second stage was
widened to 65 uA, which gave the same figures to the digits below. Every drawn transistor of the mirror,
the amplifier and the comparator gets a DC source in series with its gate of 10 mV/mm times its distance
from the block's centre (positive for nfets, negative for pfets, so the threshold magnitude of both rises
with x or y). The source's position is the drawn part's own, read from the positions file that each
layout script writes, and a schematic device drawn as several parts is split into them. Each direction
runs at +g and -g, and half the difference is printed, so that the square-law term and the systematic
offset drop out. The arrangement of commit 52b050d is redrawn from that commit's layout scripts. The
mirror's outputs are in % of IREF with every output at 0.6 V, the amplifier's offset is that of a
unity-gain follower at 0.6 V, and the comparator's is its trip point against 0.9 V and 0.3 V. All runs
are at tt.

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
load arrays cut its gradient offset by a factor of 28. The comparator's input pair was ABBA in 52b050d
too. Its gain pair and loads, which stood side by side there, are now common-centroid arrays, and its
offset under the gradient fell from 0.02 to 0.005 mV. No run splits that figure between the arrays. The
gradient is put on transistor gates only, so the load resistors' arrangement does not enter these
figures, nor does cap_mux, whose matched parts are its MIM units.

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
