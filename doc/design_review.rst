Design review
=============

The plan was read against the specification before any circuit was drawn, by readers who worked concrete
cases by hand. A second reading of the plan added cases 11 and 12. A reading of the first build, as
netlists, benches and waveforms rerun at the corners, at crossings and with a half step, added cases 13
to 18, a reading of the plan for the drawn core and the model added cases 19 to 23, and a reading of the drawn
core added cases 24 to 28, 32 and 34, and the cases of the differential mode are 29 to 31 and 33. A
reading of the start-up bench's fixture added case 35. The tables keep
every case that held, its severity, what was done about it and the run or test that covers it. Where the
covering run has been made, its result is given with the command that made it.

Unless a row says otherwise, its figures come from the circuits of commit 05e9f66, with integrator_amp,
comparator and bias_mirror drawn and extracted and the other blocks schematic. "The sign-off run" is
``signoff run signoff/capfreq.toml`` on that circuit.

The plan
--------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Each comparator delay enters the period twice, because the output overshoots the threshold and must come
       back over it. With a slow comparator the delay terms reach 50 to 80 ns a period, which costs drift and
       the 5 pF period window at typical.
     - serious
     - Period equation with 2 (t_up + t_dn). Delay budget of 40 ns a period at typical, with a 24 uA
       comparator tail and gain ahead of the push-pull stage.
     - ``make comparator-ramp`` (0.2, 0.4 and 1 V/us, -40, 27 and 85 C at tt): t_up 6.3 ns and t_dn 6.2 ns at
       tt on 0.4 V/us. In the loop the delay was longer until the tap hold capacitors and the OUTB-first output
       went in. The conversion bench gives 3.056 us at tt and the drift bench 33 ppm/C
   * - 2
     - A switch that passes 0.9 V is nearly off at ss, -40 C, 1.62 V. On the output side of the capacitors it
       would put a pole inside the integrator loop, and a stability run at 0.6 V alone would miss it.
     - fatal
     - Mux on the virtual-ground side, where every mux switch passes 0.6 V. The 0.9 V threshold goes through a
       low-Vt PMOS with its n-well on the tap. Switches sized at the voltage they pass at ss_cold.
     - stability bench with AOUT held at 0.3, 0.6 and 0.9 V, 2 and 10 pF, every corner: least margin 73 deg at
       ff_hot with 10 pF. ``make threshold-check`` at ss_cold: VTH is 0.8988 V before each upper crossing
   * - 3
     - With the standard PMOS (threshold magnitude near 1.13 V at ss_cold) the PMOS mirror stack does not fit in 1.62 V and
       IUP sags.
     - fatal
     - Every PMOS is pfet_01v8_lvt. Low-Vt mirror devices of at least 1,000 um2 for matching.
     - ``make mirror-check`` at ss_cold with real loads: every output 1.993 uA, the least cascode Vds 0.32 V
       (NMOS) and 0.63 V (PMOS). The supply bench prints V(IUP) at both supplies
   * - 4
     - Runs too short to show their figure: production at ss_cold ends before done, start-up leaves no settled
       period to compare with, and one drift run cannot change temperature inside a transient.
     - serious
     - Start-up runs 40 us and prints the settled period it compares with. Drift is five transients, one a
       temperature. Production runs 100 us and fails without done.
     - startup bench (settled period 3.050 to 3.058 us, start-up 11.5 to 13.8 us) and drift bench. The
       production bench's sign-off run on commit b9c10e5: done rises at 64.2, 73.6 and 54.7 us at tt,
       ss_cold and ff_hot, inside the 100 us run
   * - 5
     - A start pulse of one clock is seen by an oscillator edge only a few percent of the time.
     - serious
     - start is a level held until done.
     - logic bench, case one_clock_start: a one-clock start gives no result and the next measurement
       counts right. Sign-off run on commit b9c10e5: 0 failures in 61 checks
   * - 6
     - The jitter estimate left out the sources' current noise and counted decision noise once.
     - serious (stretch row)
     - The model carries both terms, weighted 1, 2, 1 over three decisions. The stretch row is expected to
       print as unmet (about 300 ppm against 50).
     - pytest of the model (white decision errors give sqrt 6 within 1%, a white source over a half
       period gives S w / 2). Model bench (``signoff sim``) at each corner on commit 4f623ff: 603 to 844 ppm over the
       corners, printed as an estimate and as the unmet stretch row; the sources alone give 195 to 203 ppm.
       The estimate is over twice the plan's 300 ppm because the integrator's output noise is 329 of the
       350 uV rms at the decision at tt
   * - 7
     - The MIM moves about 11.5% over the capacitor corners, so a window of 10% would fail good dies.
     - minor
     - The window bounds are pins. The datasheet gives them from the corner spread (about 420 to 570 counts).
     - production bench in the sign-off run on commit b9c10e5: 435, 491 and 550 counts at ff_hot, tt and
       ss_cold, all passing the window of 420 to 570
   * - 8
     - The model's finite-gain term left out C/A0.
     - minor
     - Full charge term in the model.
     - model_agreement row in the sign-off run on commit b9c10e5: 0.005, 0.035 and 0.009% at tt, ss_cold
       and ff_hot, with the finite-gain term at 1.2 ns of the period at tt
   * - 9
     - An IREF source impedance returned to VDD adds period change with supply.
     - minor
     - The bench returns IREF's 100 MOhm and 1 pF to VSS.
     - supply bench
   * - 10
     - The polarity of CH and SEL was not stated. The wrong one chatters at 0.3 V.
     - minor
     - OUT drives CH and SEL, OUTB drives CHB and SELB.
     - conversion and startup benches
   * - 11
     - A short low on start between two measurements is missed by the oscillator side, so a retry can time out
       on a good die or report a stale gate on a bad one (a 23 us die counting near 505, inside the window).
     - serious
     - Each start must begin a fresh 16-period measurement: start low clears the oscillator-side state and the
       gate synchroniser, done falls with start, and done must be low before the next start.
     - logic bench cases restart_good_die and restart_slow_die (a 23 us die that times out with its gate
       open): after a one-clock low the good die counts 480 again and the slow die times out afresh. Sign-off
       run on commit b9c10e5: 0 failures
   * - 12
     - No row shows that REFSEL selects a correct 5 pF reference. The production bench compares the count with
       the same waveform's periods, so a 4 pF reference or a mux that ignores REFSEL still passes.
     - serious
     - The production bench fits a 10 pF sensor and drives the datasheet window pins. It fails unless pass is
       high at every corner and the typical count is within 3% of 480.
     - production bench in the sign-off run on commit b9c10e5: 491 counts at tt (2.3% from 480), pass high
       at every corner, count within 0.43 of the waveform's own 16 periods

The first build
---------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 13
     - The stability bench drove the amplifier's gate from an ideal source, which took its input capacitance
       off INN, and printed phase margin only. At ss_cold the nulling gate's resistance put its zero below
       the output pole and left the loop gain near 0 dB from 30 to 56 MHz.
     - serious
     - The loop is broken between INN and the amplifier's gate by a voltage and a current injection in two
       runs (Middlebrook's double injection), so both sides keep their loads. The bench prints crossover,
       phase margin and gain margin for 2 and 10 pF, AOUT at 0.3, 0.6 and 0.9 V and the reference. The
       nulling pfet's gate comes from a replica of its overdrive at a copy of the second stage's gate
       potential, so its resistance follows 1/gm6. Goals of 60 deg and 10 dB.
     - Sign-off run: least phase margin 60.5 deg and gain margin 18.3 dB (ff_hot, 10 pF), both goals met.
       ``make crossings``: least 60.4 deg (ss with low passives) and 18.2 dB (ff at 1.62 V, 85 C).
       ``make loop-step``: after each reversal of the current into the sensor, INN kicks by 3 to 23 mV and
       settles to within 10% of the kick in 6.3 to 27.4 ns at tt, ss_cold and ff_hot with 2 and 10 pF.
       A loop near first order with a 20 to 26 MHz crossover would take 14 to 18 ns
   * - 14
     - The loop crossover is 23 MHz against the 45 MHz budget, and parasitics on the sensor's pins bend the
       line through the 1/C part of the loop lag.
     - serious
     - No speed at equal current was kept: a wider input pair gave 15% more crossover but 56 deg at ff_hot
       (failure notes). The crossover stays at 19.5 to 26 MHz over the corners and cases. The linearity
       bench has a case with 2 pF on each pin and one with 1 kOhm in series with the sensor.
     - Sign-off run, stability: crossover 19.5 to 26.0 MHz with AOUT at 0.3 to 0.9 V; linearity: 0.011 to
       0.017% FS with the fixture's 0.5 pF per pin, 0.065 to 0.072% FS with 2 pF per pin, 0.010 to 0.031%
       FS with 1 kOhm in series (recorded by goals with no bound)
   * - 15
     - The comparator's delay was 6.3 ns a threshold against 6 ns, and the extracted core adds capacitance
       to its fast nodes.
     - serious
     - Gain stage at 14 uA, decision sinks at L = 0.5 um, then push-pull and decision stages at 8 uA.
       In layout the devices hang from the top of the row and the fastest nets take the lowest tracks.
       The drawn comparator does not meet 6 ns; its own row holds it to 9 ns, the delay the converter's
       rows are signed off with.
     - ``signoff sim signoff/capfreq.toml comparator_ramp --corner tt``: 5.8 ns on the schematic with its
       estimated loads, at commit f0d521f before the 8 uA step; 4.9 ns on the present schematic, which has
       no wire loads (``--schematic``). ``signoff run signoff/comparator.toml``: 8.4 to 8.7 ns drawn and
       extracted. Sign-off run: 5 pF
       period 3.0706 us at tt (19 ns inside 3.09 us) and drift 38.3 ppm/C (21.7 ppm/C inside 60), both on
       the extracted core
   * - 16
     - The period sigma was 0.46% against a 0.4% budget, and which block set it was not known.
     - minor
     - ``make mismatch-split`` runs 30 seeds with mismatch in one block at a time. The bias mirror's NMOS
       units set most of it, and each is now a composite of two devices in series.
     - Before: mirror 0.48%, ladder 0.08%, amplifier 0.06%, comparator 0.05%, steering 0.02%, mux 0.02%.
       After: mirror 0.25%, ladder 0.09%, comparator 0.06%, amplifier 0.04%, mux 0.02%, steering 0.02%.
       Sign-off run: 0.24%, goal of 0.4% met
   * - 17
     - Every run used Gear integration, which damps ringing that trapezoidal integration would show.
     - minor
     - One trapezoidal run at the benches' step and at a quarter of it, beside Gear. The trapezoidal
       waveforms show one edge of each sign a period and no high phase under 1.4 us, so no ringing or
       runt pulse, and Gear was kept.
     - ``make trapezoidal``: 5 pF period at tt 3.0706 (Gear) and 3.0710 us (trapezoidal) at 0.5 ns, 3.0708
       and 3.0707 us at 0.125 ns; at ss_cold 3.0637, 3.0643, 3.0643 and 3.0643 us. Start-up 14.89 us at tt
       and 17.35 us at ss_cold in all four runs
   * - 18
     - With a 2 ns step the edge times scattered by about 1 ns, and the nonlinearity moved from 0.041 to
       0.019% FS with a finer step.
     - minor
     - The benches step at 0.5 ns (a ``step`` parameter divides it), and the edges are linear
       interpolations of the samples either side of VDD/2.
     - ``make resolution``: nonlinearity 0.0099 and 0.0101% FS at tt, 0.0130 and 0.0133 at ss_cold, 0.0168
       and 0.0183 at ff_hot, at 0.5 and 0.25 ns, each pair within 0.005% FS. The 5 pF period moves by at
       most 0.9 ns (3.0705 and 3.0714 us at ff_hot)

The plan for the drawn core and the model
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 19
     - The model and production benches load the top level beside the extracted blocks, which would define
       the drawn blocks twice.
     - serious
     - cells/capfreq.spice holds only the top level's wiring and wire loads. The six leaf includes sit in
       cells/capfreq_blocks.spice, which only the plain decks load. The model and production benches load
       the netlist that signoff gives them and the top level, and the model bench prints its own 5 pF
       period.
     - Model bench in the sign-off run on commit b9c10e5: its transistor period at tt is 3.07061 us, as the
       conversion bench's 3.0706 us; 3.06369 us at ss_cold and 3.0721 us at ff_hot
   * - 20
     - A circuit fault patched into a drawn block's cell is never simulated, since every row runs its
       extraction.
     - serious
     - The planted circuit fault sits in the mux, which stays schematic: two of the reference's four MIM
       units have their bottom plate on VSS, which loads AOUT with 2.5 pF. A first choice, the steering's
       sink switches on each other's gate, stopped the ramp, so the start-up bench found no period and
       errored at every corner, which is no catch.
     - Sign-off run, faults: reference_plates_on_vss fails the phase-margin row at every corner (46.3, 50.1
       and 43.9 deg at tt, ss_cold and ff_hot, each with 10 pF)
   * - 21
     - LVS of a drawn block would compare against a cell that still holds estimated wire loads and plate
       estimates, which are ideal elements.
     - serious
     - The three drawn cells hold no estimated element; the top level keeps its inter-block wire loads.
     - ``signoff run`` of signoff/integrator_amp.toml, signoff/comparator.toml and signoff/bias_mirror.toml:
       LVS passes, each ends SIGNOFF PASS
   * - 22
     - The crossings ran process against supply and temperature only, never passives against transistors.
     - serious
     - A crossings configuration outside signoff/ adds ss with low resistors and capacitors and ff with high
       ones to the eight process, supply and temperature crossings.
     - ``make -j4 crossings``, recorded in the crossing record
   * - 23
     - The 45 MHz crossover does not fit the power budget, and a fixed bound on the pin-parasitic
       nonlinearity would fail every run.
     - serious
     - The crossover was not raised (case 14). The pin-parasitic figure is recorded without a bound.
     - Sign-off run: 237 uW at tt; pin and series figures as in case 14

The drawn core
--------------

These cases come from a reading of the drawn blocks of commit 52b050d: their layout scripts, GDS and
waveforms. Their runs are on the circuits of commit 001b2b7, where all five of integrator_amp,
comparator, bias_mirror, threshold_ladder and steering are drawn and extracted. "The sign-off run" in this
table is ``signoff run signoff/capfreq.toml`` on commit 481154e, which changed only the converter's
configuration and the stability bench's reading of the CSP sweep, and each block's own run is
``signoff run signoff/BLOCK.toml`` on commit 001b2b7.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 24
     - The mirror was drawn as one 645 um row with its units side by side, so no output shared a centroid
       with the reference, and every device of the three blocks sat in its own ring (aspect 15:1, 4.7:1
       and 4.3:1). A linear threshold gradient, which no mismatch run shows, set each output's ratio by
       its distance from the reference.
     - serious
     - Matched devices are split into equal parts in common-centroid arrays inside one shared ring with
       dummies at the row ends: the mirror's NMOS units in two rows about the reference and its PMOS
       units interdigitated, the amplifier's pair and load ABBA as a PMOS row over an NMOS row, the
       comparator's pair AABBBBAA, its gain pair ABBA and its loads as halves about one centroid. The
       halves of the mirror's bias units fell below the 7 um width bin of the nfet models, so those units
       went from L = 10 to 11.5 um.
     - ``make gradient`` at 10 mV/mm: IUP moves by 1.2185% of IREF with the 52b050d arrangement and by
       0.0020% now, the amplifier's offset by 0.058 and 0.002 mV, the comparator's by 0.024 and 0.005 mV
       (block-run record). Bounding boxes: bias_mirror 172.5 x 97.9 um (1.76:1), integrator_amp 59.2 x
       32.2 um (1.84:1), comparator 54.6 x 61.0 um (1.12:1). Own rows: mirror outputs within 0.74% of
       2 uA (ss_cold), amplifier gain at least 61.5 dB, SIGNOFF PASS each
   * - 25
     - The drawn comparator took 8.4 to 8.7 ns a threshold against 5.8 ns on its schematic and the 6 ns
       budget, because its fast nets ran along a 184 um row.
     - serious
     - Compact floorplan: the pair and the side-by-side load resistors above, the later stages as a PMOS
       row over an NMOS row with one short riser per fast net. Three attempts are recorded in the
       attempt record for the comparator's delay; the best is kept and its own row is tightened from 9 to
       7.5 ns. The 6 ns budget is not met and is listed as open.
     - ``signoff run signoff/comparator.toml``: 7.40, 6.99 and 7.42 ns at tt, ss_cold and ff_hot (4.87 ns
       on the schematic at tt). Sign-off run: 5 pF period 3.0650 us at tt (25 ns inside 3.09 us), drift
       36.9 ppm/C (23.1 ppm/C inside 60)
   * - 26
     - The conversion and linearity decks reach their operating point only through ngspice's transient
       fallback, and no run compared the running circuit's bias nodes with the sizing run's presets.
     - minor
     - Both decks print each block's mean supply current over the first full period and IREF, NCAS,
       PCAS, VNULL and VMID at its end. At ss_cold they are compared with the presets; at tt and ff_hot
       they are recorded.
     - Bias table in the block-run record. At ss_cold every node is within 3 mV of its preset (NCAS
       1.0026 V against 1.00 V is the largest), so no node floats or settles wrongly
   * - 27
     - The sensor pins are far from symmetric, and the datasheet gave the sensitivity only with both pins
       loaded alike.
     - minor
     - The linearity bench runs 5 pF with 10 pF more on CSN alone and on CSP alone, and both shifts are
       recorded. The datasheet's application note gives the cost of each pin.
     - Sign-off run: 10 pF on CSN moves the 5 pF period by +1.52, +1.45 and +1.53% at tt, ss_cold and
       ff_hot; on CSP by +0.042, +0.031 and +0.057%
   * - 28
     - The jitter stretch row cannot be met at the specified current and swing, because the sources'
       current noise alone is about four times the 50 ppm row.
     - minor (stretch row)
     - The datasheet states the bound sqrt(S_I / 2 tau) / (I sqrt 2). The decision noise is the design's
       own part and stays a goal; no change is required.
     - Model bench in the sign-off run: 733 ppm at tt, of which the sources give 199 ppm and the decision
       705 ppm (the quadrature rest). The decision noise is 352 uV rms, 330 uV of it from the integrator's
       output and 124 uV from the comparator. Over the corners 620 to 871 ppm, sources 194 to 202 ppm
   * - 32
     - CSP is AOUT, so capacitance there costs phase margin rather than period; about 1 pF above the
       fixture's 0.5 pF already threatened 55 deg.
     - serious
     - The stability bench sweeps the capacitance from CSP to VSS (0.5 to 10 pF, the fixture's 0.5 pF
       included) with AOUT at 0.3, 0.6 and 0.9 V and prints the largest value that keeps 55 and 60 deg.
     - Sign-off run, with the 10 pF sensor (the worse of 2 and 10 pF): 1.76, 2.67 and 1.22 pF keep
       55 deg at tt, ss_cold and ff_hot; 1.14, 1.87 and 0.71 pF keep 60 deg
   * - 34
     - ``make converter`` failed on a fresh clone because the drawn blocks' GDS was not built.
     - serious
     - Every make target that simulates depends on ``layout``; pytest checks with ``make -n -B`` that each
       draws every drawn block before its first simulation.
     - ``make converter`` on a fresh clone of commit 481154e with an empty HOME draws the five blocks,
       then prints 3.0650 us and 237.8 uW at tt, in 57 s
   * - 35
     - IREF flows before VDD ramps in the start-up bench; arriving with VDD, it must charge the
       mirror's gates, failing 20 us at tt and ss_cold.
     - serious
     - Datasheet and README name the condition.
     - None: no bench applies IREF with VDD

The differential mode
---------------------

These cases come from the same reading of the plan for the differential mode. Their runs are on commit
28353c5, where all six leaf blocks are drawn and extracted and sensor B is fitted in every bench. "The
sign-off run" in this table is ``signoff run signoff/capfreq.toml`` on that commit, run by ``.ci/run`` on a
fresh clone, and the mux's own run is ``signoff run signoff/cap_mux.toml`` in the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 29
     - The loop lag's 1/C part depends on each branch's own plate capacitance, so it does not cancel in N0
       and D reads small at the ends of the range.
     - serious
     - The differential row holds the error to 2e-3 with the fixture's 0.5 pF pins. The model carries each
       branch's capacitance on the virtual ground (0.64 pF with a sensor, 0.25 pF with R1 and 0.17 pF
       with R2 at tt, from its own mux run) and predicts D. The sensitivity to 2 pF pins is recorded.
     - Sign-off run: largest error 1.53e-3, 1.54e-3 and 1.58e-3 at tt, ss_cold and ff_hot, D at (2, 8) pF
       -0.59847 against the model's -0.59848 at tt. With 2 pF from each pin to VSS 6.1e-3 in the model at
       every corner and 5.99e-3 on the transistors at tt (the differential bench with cpin = 2e-12, as
       ``make differential-pins`` runs it, from ``python3 doc/plots/plots.py differential`` on commit
       28353c5)
   * - 30
     - The unselected sensor floats on AOUT and took the least phase margin to 56.0 deg (ff_hot, 10 pF,
       extracted amplifier), under the 60 deg goal.
     - serious
     - The amplifier's second stage runs at 65 uA (from 50 uA) with a 0.35 pF Miller capacitor (from
       0.32 pF), re-sized and redrawn, for 26 uW. The stability bench selects each of the four branches
       with both sensors at 10 pF and sweeps CSP and the unselected pin.
     - Sign-off run: least phase margin 68.7, 74.9 and 64.4 deg at tt, ss_cold and ff_hot; 55 deg holds up
       to 1.81 pF on CSP and 2.18 pF on the unselected pin at every corner (ff_hot, 10 pF); power 263.6 uW.
       The amplifier's own run passes (gain at least 61.3 dB)
   * - 31
     - Once cap_mux is drawn, a fault that patches its cell alone is never simulated.
     - serious
     - reference_plates_on_vss is one patch of the cell and the mux's layout script with build =
       "make layout". The mode's own fault, R2 wired with three units, is planted the same way and aimed at
       the differential row.
     - Sign-off run's faults check: reference_plates_on_vss fails phase_margin (50.3 deg at ff_hot, 10 pF,
       four of six runs under 55 deg). r2_three_units takes D's error to 0.60, 0.77 and 0.47 at tt,
       ss_cold and ff_hot. In the first CI run, on commit 9a33c42, R2's longer period at ss_cold left the
       reference run three whole periods where the post step averages four, so that run gave no value and
       the fault was reported as not caught; the reference runs now last eight nominal periods. The mux's
       own run catches both on its ratio row (33.3% and 50%)
   * - 33
     - In a drawn mux any fixed coupling from a switched plate to AOUT, or to a floating plate, adds to that
       branch's capacitance and is not ratioed.
     - serious
     - The 2 x 3 core has R2 in its middle column inside a ring of grounded dummies, grounded metal3 strips
       in every gap, R1 strapped over the top away from R2, sensor B's branch a mirror image of A's. Each
       top plate is contacted by a narrow strip, because Magic counts metal4 over metal3 through the MIM
       (about 52 fF a unit with a full contact, 4.5% on the reference), and the AOUT bar spans the three
       core columns, so R1's plate has exactly twice R2's coupling to AOUT (21.2 and 10.6 fF).
     - The mux's own run: R1 / R2 within 0.037%, 0.034% and 0.041% of 2, the sensor branches within
       0.016 fF. The sign-off run: the zero of D 3.5e-5, 0.8e-5 and 5.7e-5. The sensor row's fault,
       sensor_b_on_sensor_a_select (sensor B's switches on sensor A's select, in the cell and in the
       mirror that draws B's branch), fails it at every corner with a difference of 9999.8 fF, sensor A's
       branch reading both sensors and B's none, while the ratio row still passes (``signoff run
       signoff/cap_mux.toml`` on the commit that adds the fault). No fault plants an asymmetric strap of
       a few fF, the case this row is written for: the switch row's channel cannot route sensor B's
       branch other than as A's mirror image, so that slip was not drawn

