# Corner crossings

The locked corners pair slow transistors with the low supply and the cold end, and fast ones with the high
supply and the hot end. The crossings below pair them the other ways, and set the resistors and
capacitors against the transistors, since a corner's res and cap otherwise follow its process. They live
in crossings/capfreq_crossings.toml, which includes the converter's configuration and adds ten corners,
so CI never runs them.

Every figure was made by `make -j4 crossings` on the circuits of commit 05e9f66, with integrator_amp,
comparator and bias_mirror drawn and extracted and the other blocks schematic. The target runs the
conversion, linearity, stability and start-up benches at each crossing with `signoff sim`. Every bench ran
at every crossing, and no locked limit was missed.

| Crossing | Process | Supply (V) | Temperature (C) | Res, cap |
|---|---|---|---|---|
| ss_hv_cold | ss | 1.98 | -40 | high |
| ss_lv_hot | ss | 1.62 | 85 | high |
| ss_hv_hot | ss | 1.98 | 85 | high |
| ff_lv_hot | ff | 1.62 | 85 | low |
| ff_lv_cold | ff | 1.62 | -40 | low |
| ff_hv_cold | ff | 1.98 | -40 | low |
| tt_lv_cold | tt | 1.62 | -40 | typical |
| tt_hv_hot | tt | 1.98 | 85 | typical |
| ss_passives_low | ss | 1.8 | 27 | low |
| ff_passives_high | ff | 1.8 | 27 | high |

## Results

Period and power are at 5 pF. The nonlinearity is over 2 to 10 pF, with the fixture's 0.5 pF on each
sensor pin, then with 2 pF on each pin, then with 1 kOhm in series with the sensor. Phase and gain margin
are the least over 2 and 10 pF, AOUT at 0.3, 0.6 and 0.9 V and the reference, and the crossover spans the
same cases.

| Crossing | Period (us) | Power (uW) | Nonlinearity (% FS) | 2 pF a pin | 1 kOhm | Phase margin (deg) | Gain margin (dB) | Crossover (MHz) | Start-up (us) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hv_cold | 3.0660 | 265 | 0.0152 | 0.068 | 0.0173 | 70.7 | 23.2 | 22.5 to 27.6 | 17.8 |
| ss_lv_hot | 3.0784 | 212 | 0.0151 | 0.085 | 0.0140 | 65.3 | 20.1 | 16.4 to 19.9 | 14.5 |
| ss_hv_hot | 3.0798 | 269 | 0.0185 | 0.079 | 0.0220 | 65.4 | 20.5 | 16.9 to 20.8 | 13.7 |
| ff_lv_hot | 3.0701 | 215 | 0.0121 | 0.071 | 0.0126 | 60.5 | 18.2 | 19.0 to 23.1 | 15.5 |
| ff_lv_cold | 3.0582 | 207 | 0.0051 | 0.053 | 0.0062 | 65.1 | 19.9 | 24.7 to 29.9 | 16.2 |
| ff_hv_cold | 3.0611 | 266 | 0.0094 | 0.053 | 0.0087 | 64.4 | 20.0 | 25.7 to 31.4 | 15.7 |
| tt_lv_cold | 3.0608 | 206 | 0.0106 | 0.063 | 0.0080 | 67.5 | 21.2 | 22.9 to 27.9 | 16.8 |
| tt_hv_hot | 3.0762 | 270 | 0.0085 | 0.068 | 0.0163 | 63.1 | 19.4 | 18.2 to 22.4 | 15.8 |
| ss_passives_low | 3.0664 | 236 | 0.0080 | 0.057 | 0.0067 | 60.4 | 18.8 | 22.4 to 27.1 | 14.8 |
| ff_passives_high | 3.0754 | 238 | 0.0178 | 0.081 | 0.0193 | 69.1 | 21.8 | 17.2 to 21.2 | 14.8 |

The period and power rows hold only at tt, so their figures here are a record, not a check. The 5 pF
period stays within 3.058 to 3.080 us, inside the 2.91 to 3.09 us window of the typical corner, and the
supply power reaches 270 uW at 1.98 V, under the 300 uW that the typical corner must meet.

## Cases to watch

The least phase margins are with slow transistors against low resistors and capacitors (60.4 deg) and fast
ones at 1.62 V and 85 C (60.5 deg), both with 10 pF. They meet the 55 deg limit and, by 0.4 and 0.5 deg,
the 60 deg goal. The comparator's res_high_po loads and the ladder were the cases to watch against the
passives. Neither showed a problem there: the 5 pF period stays within 0.16% of the typical corner's and
the nonlinearity at 0.018% FS or less. The longest start-up is 17.8 us, slow transistors at 1.98 V and -40 C, 2.2 us
inside the 20 us limit. No crossing needed a repair, so none is kept as a row of the crossings
configuration.
