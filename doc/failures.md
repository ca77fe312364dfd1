# Design failures

Each entry is a failure met while designing, with its cause and the fix that was kept.

## bias_mirror

**Sizing sweep stopped by the model check.** An nfet_01v8 at L = 20 um fails the kit's model check (Pclm not
positive) at the sweep's first width of 0.42 um, and since every device of a block is swept in one deck the
whole block stopped. The NMOS mirror units were set to L = 18 um, where the check passes, and the sweep now
starts each device no narrower than L / 20, which the model accepts.

**Matching area out of reach at the planned IREF potential.** With the IREF pin preset at 0.85 V (0.24 V of
overdrive) the sweep gave about 4 um at L = 18 um, far under the 200 um2 that NMOS mirror matching needs. The
IREF preset was lowered to 0.73 V (0.12 V of overdrive), which gives W = 11.13 um at L = 18 um.

**IDN output resistance under 200 MOhm.** The first cut, with 0.2 V of cascode overdrive and its cascode gate
from a plain diode, gave 169 MOhm at tt and 70 MOhm at ff_hot. The cascode gate stayed near 1.15 V over
corners, so the cascode's source rose and the cascode sat at its knee with IDN at 0.5 to 0.6 V. The cascode
overdrive was lowered and its gate now comes from a replica stack (a diode copy of the cascode on a triode
device), which tracks the cascode's Vgs. IDN's output resistance is now 948 MOhm or more at every corner.

**PMOS reference cascode near triode at ff_hot.** XMPC1 had 0.13 V across it, because the low-Vt PMOS has a
threshold magnitude of about 0.26 V at ff_hot. The preset Vsd of the PMOS units was lowered from 0.30 to 0.20 V.

**Zero-current state.** The NMOS cascode gate is held up by a PMOS whose own gate needs the cascode to conduct,
so the mirror has a state with no current. A follower from VDD with its gate on IREF (XMS) pulls the cascode
gate up while IREF is high and is off in operation.

**Period sigma set by the NMOS units.** With the benches at a 0.5 ns step the 30-seed period sigma
was 0.49% at tt. A run with mismatch in one block at a time (`make mismatch-split`) put 0.48% of it in
the bias mirror, and a run with mismatch in one group of mirror devices at a time put 0.38% in the NMOS
units, 0.19% in the PMOS units and under 0.1% in each set of cascodes. Three times the NMOS width at the
same length did not help (IDN sigma 0.41% against 0.38%), because the units then ran deeper in weak
inversion, and the models stop at L = 20 um. Every NMOS unit is now a composite of two devices in series.

**Start-up slowed by the composites.** The first composites, two L = 18 um devices for every unit, gave
a period sigma of 0.26% but a start-up of 25.2 us at ss_cold against the 20 us limit. Before the mirror
conducts, the 2 uA bench current charges the gates on IREF, about 42 pF with those composites. XMN1 to
XMN3, which set IUP and IDN, are now two L = 15 um devices each (2.9 times the area of a single unit),
and the bias units XMN4 to XMN6 two L = 10 um devices. With single bias units IB_AMP and IB_CMP ran 4%
high at ff_hot, since a single device does not track a composite over the corners. The converter now
gives 0.24% and starts in 17.3 us at ss_cold.

## integrator_amp

**Headroom fault in the second stage.** With the first-stage drains preset at 0.65 V, the second-stage NMOS
(XM6) needed 186 um at L = 0.5 um, because nfet_01v8 has a threshold near 0.70 V at ss, -40 C and 0.65 V
leaves it in weak inversion. Its gate capacitance would have pulled the third pole under the crossover. The
drains were moved to 0.75 V, which gives XM6 20.14 um and still leaves 0.62 V across the input pair.

**No nulling resistance for every corner.** A transmission gate led by its NMOS changed from 63 kOhm to
8.4 kOhm per um between ss_cold and ff_hot, because the NMOS runs near threshold at ss_cold. The low-Vt PMOS,
with its n-well on its own terminal, now carries the conductance, and the NMOS is kept minimal.

**Phase margin fell with less parasitic on INN.** The first cut (about 21 kOhm and 0.29 pF) kept 61 deg with
1.5 pF on INN, but fell to 54 deg at ss_cold with 0.55 pF and to 47 to 51 deg with the real mux, because beta
rises and the nulling zero pushes the crossover towards 100 MHz. The nulling resistance was cut to about
16 kOhm at ss_cold and the Miller capacitor raised to 0.32 pF.

**DC gain under 60 dB at ff_hot.** With the input pair at L = 1 um the gain was 59.1 to 60.3 dB at ff_hot with
AOUT at 0.3 V, set by the pair's output conductance. The pair was lengthened to 1.5 um (61.4 dB).

**Loop crossover short of its budget.** The delay budget assumes beta GBW of 45 MHz at tt with 5 pF. The first
cut reaches 22.8 MHz, limited by the second stage's gm (about 0.8 mS at 50 uA) against about 2.3 pF of load. A
trial with 100 uA in the second stage reached only 31.6 MHz. The loop term 4/(beta wu) is then about 28 ns a
period instead of 14 ns. It is left as it is, and its share of the period error and drift is tracked in the
conversion and drift benches.

**Nulling zero below the output pole at ss_cold.** The stability bench of the first build showed the
loop gain within 1 dB of 0 dB from about 30 to 56 MHz at ss_cold, with a gain margin near 11 dB once
the loop was broken with every load kept. The nulling pfet's gate sat at VSS, so its resistance rose
to 17 kOhm at ss_cold and fell at ff_hot, while 1/gm of the second stage moves the other way. Its gate
now comes from a replica (XM8, XM11, XMD, XM12): a diode pfet of the same length hangs below a copy of
the second stage's gate potential, so the nulling pfet runs at a fixed overdrive. The pfet was widened
to 14.08 um for 4 kOhm at ss_cold. The least margins are now 60.4 deg and 18.3 dB (ff_hot, 10 pF).

**Crossover raised at equal current, and given up.** A trial with the input pair widened from 18.34 to
40 um, toward weak inversion, raised the crossover from 25.9 to 29.8 MHz at tt with 10 pF, but the phase
margin fell to 56 deg at ff_hot, under the 60 deg goal. The pair was kept.

**IREF ran away at power-up.** The first start-up run stopped at 0.85 us with "timestep too small". The bench
current is present before the supply, and with the NMOS cascode gate still low the reference cascode is off,
so the IREF pin charged towards 200 V on its 100 MOhm shunt. An NMOS clamp from IREF to VDD (XMC) now holds the
pin one threshold above the supply until the mirror conducts. It is off in operation.

**Phase margin lost to the second sensor.** With sensor B fitted and floating at 10 pF, its plate hangs
about 0.48 pF more on AOUT (10 pF in series with its 0.5 pF pin), and the least phase margin fell from
62.2 to 56.0 deg (ff_hot, 10 pF, extracted amplifier, `signoff sim` of the stability bench), under the
60 deg goal. At ff_hot on the schematic a wider Miller capacitor alone (14 um, 63.1 deg) cost 6 ns of
period and more loop lag, and a second stage at 65 uA alone gave 61.6 deg. Both together, 65 uA and a
13 um capacitor (0.35 pF), gave 63.9 deg on the schematic and 63.5 deg drawn, for 26 uW more at tt.

## comparator

**Tail headroom.** The planned weak-inversion tail with 0.1 V across it needed more than 400 um at 0.62 V of
gate drive (255 um at L = 2 um) to carry 24 uA. The tail is biased harder (IB at 0.86 V) and sized at the
0.3 V threshold, 151 um. Its checking row at 0.9 V shows it starving to 19.5 uA at ss_cold, where the delay is
still 6 ns.

**Input pair premise.** The low-Vt PMOS has a threshold magnitude of about 0.60 V at L = 0.35 um, ss, -40 C, not 0.7 V, so at
0.62 V of drive the pair is in moderate inversion. Sized at 0.9 V with L = 1 um it would need 305 um. The pair
is sized at the 0.3 V threshold and checked at 0.9 V.

**NMOS preamplifier loads out of headroom.** An nfet_01v8 load needs 0.6 V or more at tt, but at the 0.3 V
threshold the pair's source sits near 0.68 V. The preamplifier drives two res_high_po loads instead.

**Preamplifier gain collapse at ff_hot.** With 30 kOhm loads and an L = 1 um tail, whose current rises by 25%
at the low input, the gain fell from 3.3 to 0.9 and the offsets at the two thresholds differed by 4 mV. The
loads were made smaller and the tail lengthened to 2 um.

**Gain-stage pair in triode at ff_hot** (0.05 V across it). Its n-well moved to VDD and the pair was made
narrower.

**Offset from a plain first inverter.** Its switching point sat up to 0.3 V away from the push-pull stage's
balance point at the corners, which gave 1.5 to 3 mV of offset. A decision stage with a copy of the mirror
diode as its load now switches at the balance point.

**Narrow-device mirror ratios.** Ratios of narrow devices moved by up to 30% across corners and broke the
decision stage's tracking. Equal devices and repeated copies of one unit are used instead.

**Offset difference between thresholds.** With an L = 0.35 um pair its sigma was 0.65 mV over 30 seeds,
because the preamplifier gain changed by 10% between the thresholds. An L = 0.4 um pair gives 0.40 mV.

**Delay goal missed at tt on the schematic.** The first build took 6.3 ns a threshold at tt on the
0.4 V/us ramp. A wider gain-stage tail alone (7 to 10 uA) made t_up slower and the offset ten times
larger, a doubled decision stage alone and a stronger cross-coupled load were slower too, and a shorter
gain pair gained only 0.05 ns. The gain stage at 14 uA, sized again at its presets, and decision sinks
at L = 0.5 um (LIMIT preset at 0.8 V) gave 5.8 ns.

**Three times slower once drawn.** The first extraction of the drawn comparator gave 24 to 26 ns a
threshold. Every strap climbed from its device to a channel above the 28 um load resistors, and GAIN,
PUSHPULL and DECIDE carried 10 to 20 fF of wiring against the 1 to 3 fF of the estimates. Devices now
hang from the top of the row, the fastest nets take the lowest tracks, the four decision sinks are one
four-finger device, and neighbouring NMOS sit closer. That brought it to 9.6 ns, and the push-pull and
decision stages at 8 uA (18 uW more) to 8.4 to 8.7 ns. The drift on the extracted core fell from 47 to
35 ppm/C with the second step, which is why the current was kept.

## Layout

**Guard rings left floating.** The first bias mirror failed LVS with the substrate and one n-well
unconnected. A single finger's ring strap sat past the end of its ring's metal bar. The bar now runs on
in metal1 to the strap wherever the strap lies outside it.

**Vias dropped off the grid.** The comparator's input pair had its sources and drains open in LVS. With
a 12.145 um finger the centre of the diffusion falls on 2.5 nm, and Magic dropped every via2 box whose
edges left the 5 nm grid. Via centres now sit on a 10 nm grid, with their metal around them.

**Spacing between neighbours.** KLayout and Magic found n-wells of neighbouring PMOS 1.235 um apart, under
1.27 um, metal4 tracks of single-terminal nets under the least area, metal2 notches where a via pad stood
proud of a bar by 5 nm, and via1 stacks off centre in their metal. Each was fixed in the wiring script.

**Mirror halves below the model's width bin.** The common-centroid mirror draws every device as two
parallel halves. The halves of XMN4 to XMN6 (6.2 and 6.885 um at L = 10 um) fell below the 7 um edge of a
width bin of the nfet models, where they stopped tracking the L = 15 um units of XMN1 to XMN3, and IB_AMP
and IB_CMP came out 0.61% low at tt and 1.86% at ss_cold against the 1% row of the mirror's own
configuration. The bias units are now L = 11.5 um, the shortest half-micron step whose
halves clear the bin (7.07 and 7.88 um), which adds 9.8% to the gate area on IREF. The row then gives 0.34,
0.74 and 0.33%, and start-up at ss_cold is 17.8 us. Making them equal to XMN1 to XMN3 also passed but added
38% to that gate area, which the bench current charges at power-up.

**Ring contacts and tap distance in the mirror arrays.** Magic's met1.5 rule flagged the shared guard
rings where their contacts met the metal1 bar, and the latch-up rules LU.2 and LU.3 found devices in the
middle of the wide arrays too far from a tap. The ring contacts were re-spaced and tap strips now run
between the array rows. The kit's guard_ring procedure also keeps a fixed bounding-box property on the
cell it draws, which clipped the resized ring until the property was cleared.

**MIM spacing under the amplifier's tracks.** The first two-row amplifier failed DRC where its lowest
metal4 track ran 1.2 um above the Miller capacitor. The first track now sits 1.4 um above the MIM.

**Straps of one net too close.** Two metal3 straps of REPLICA ended 0.25 um apart in the amplifier's
channel and failed the spacing rule, though they are the same net. Straps of one net that end close
together are now joined into one.

**Channel order in the amplifier.** With the nulling gate's diode XMD above XM11 and XM12, the channel
could not order the VNULL and REPLICA straps against theirs, since each had to cross the other. XMD now
sits at the right-hand end of the PMOS row.

**Channel too low.** With nine tracks between the rows, the PMOS row hung from y = 32.06 um left the
topmost track 0.14 um short of its spacing to the diffusion. The PMOS row now hangs from y = 32.2 um.

**The resistor generator draws no dummies.** The kit's res_high_po generator ignores its dummy option, so
the first ladder had eight units and no dummy at either end. The row is now ten units, the two outer ones
tied to VSS at both ends and listed in the schematic as XRDUM1 and XRDUM2 so that LVS sees them.

**MIM clipped to 30 um.** LVS found the 2 pF bypass at 900 um2 against the schematic's 992.25 um2,
because the kit's MIM generator limits each side to 30 um on its own. Neither DRC deck sets that limit,
so the ladder's MIM placement raises the generator's limits to the size asked for.

**MIM bottom plates 1.0 um apart.** KLayout flagged capm.2b between the ladder's bypass and a tap hold
capacitor, which need 1.2 um. The gap is now 1.4 um.

**Taps that cross each other.** With the switches to the right of the string, the HIGH and LOW tracks
each had to pass over the other tap's hold capacitor, which the channel cannot order. The switches now
sit left of the string, the bypass under the two hold capacitors, and the tracks run HIGH, VMID, LOW.

**Coupling across a comparator stage.** The first compact comparator (a PMOS row over an NMOS row for the
later stages, risers 0.8 um apart in signal order) was slower than the one it replaced, 7.76 against
7.44 ns at tt. A stage's gain multiplies the capacitance from its input to its output, and 0.5 fF from
GAIN2 to PUSHPULL alone cost 0.47 ns. The risers of nets that swing in opposite directions now stand
1.6 um apart and off the drains, and every fast net takes the bus level nearest the gates.

**Comparator loads split below their width.** The common-centroid loads draw XM5 to XM8 as halves of
1.1 and 0.725 um, which fall in narrower model bins than the whole devices and move the ratio of the
cross pair to the diodes. The halves cost 0.3 ns before any wiring (5.23 against 4.93 ns at tt with the
wiring capacitors removed). It is kept as the cost of the arrangement, and the delay budget is listed as
open (see the attempt record for the comparator's delay).

**Comparator bus beside a diode tie.** A metal1 bus pad 0.1 um from a diode's tie failed spacing. The first
bus level now sits 0.5 um off the diffusion edge instead of 0.4 um.

**Gate stub drawn the wrong way.** A downward metal1 stub from a gate was drawn with its box inverted,
which gave DRC errors and left PRE1 and PRE2 open in LVS. The stub now takes the lower and the upper of its
two heights in order.

**cap_mux: R2's plate shorted to the ground strip.** The first LVS of the mux failed with R2's plate on
VSS. The ground strip's via3 stitches ran the whole metal3 strip, including under the gap in metal4 where
R2's riser crosses. The stitches now sit only under metal4.

**cap_mux: every branch's switches added the same fixed charge.** With full source and drain metal on the
switches, R1 / R2 came out 0.063% from 2, over the mux's 0.05% row. Each floating branch's switches
couple its plate into INN and IFORCE by about 1.2 fF, the same in every branch, so it is not ratioed.
Metal1 on the switches' source and drain now covers the middle 10% of each column (the generator's
viasrc and viadrn), which brought the error to 0.036%, for about 50 Ohm more on the 1 kOhm sense switch.
When compacting the block moved R1's strap over XF1's IFORCE terminal the error rose to 0.040%; both
plates now come in from above and drop onto the middle of their runs.

**cap_mux: the extracted reference 4.5% high.** The first drawn mux extracted R1 at 5.225 pF against the
schematic's 5.000 pF, and the production count at ss_cold would have risen from 549 to about 573, over
the 570 window. The kit's Magic tech file keeps the MIM's top plate on a plane of its own, so the
extraction counts metal4 over metal3 through it (84 aF/um2, about 52 fF a unit with the generator's full
top-plate contact), which the plate shields in silicon. Each unit is now contacted by one 0.33 um metal4
strip (ccov 1.31), and the straps land on the strips. About 5 fF a unit remains, 0.46% on R1 at tt, most
of it the fringe along the strip, which the contact's full length keeps.

## Converter

**Comparator three times slower in the loop than on its bench.** The conversion run at tt gave 3.086 us, only
4 ns inside the period window. In the loop VTH had only about 20 fF on it, and as the comparator's input pair
moved its tail through the crossing, the pair's Cgs pulled VTH along with AOUT (VTH rose from 0.899 to 0.906 V),
so the upper crossing took 19 ns. A 1 pF capacitor on VTH made the comparator fast, but every threshold swap
then moved 0.6 pC through the string and kicked VMID, and with it AOUT, by 88 mV. The 1 pF now sits on each
threshold tap (HIGH and LOW) instead, which holds VTH through the switch's few kOhm and leaves little charge to
move at a swap. The period came to 3.071 us.

**Selector gate charge against the decision.** With the tap capacitors in, the upper crossing still took 13 ns
against 6 ns on the comparator bench. OUT rose slowly through its first volt, and the charge its edge coupled
through the selector gates lifted VTH by 4 mV, against the decision. OUTB now comes one inverter ahead of OUT,
so the first edge at the selector is the complementary one, whose charge pushes VTH away from AOUT at both
crossings. The period came to 3.056 us at tt and the overshoot past each threshold to 9 to 10 mV.

## Benches

**Period figures moved with the time step.** The period at tt was 3.0670 us with a 2 ns step, 3.0698 us
at 1 ns and 3.0704 us at 0.5 and 0.25 ns, and the nonlinearity 0.027% FS at 2 ns against 0.010 to 0.014%
below 1 ns. The benches now step at 0.5 ns, where a half-step rerun moves the nonlinearity by 0.002% FS.
The supply change rose from 0.08 to 0.21% with the finer step, before the mirror changes took it to 0.15%.

**Loop step with an inductor to hold the level.** A closed-loop step on the amplifier's input, with AOUT
held at DC through a large inductor, stopped with "timestep too small" in its first picoseconds under
both Gear and trapezoidal integration, at some corners and not others. The loop's step response is now
taken where the converter makes it: the settling of INN after each reversal of the current into the
sensor.

**False glitches on OSC.** The first linearity run at tt gave 1.25 us at 4 pF and 3.06 us at 10 pF, because
OSC showed 3 ns runt pulses at some upper crossings. The saved waveforms showed OSC and VTH alternating in sign
from one time step to the next, the mark of trapezoidal integration ringing on the comparator's slow edge. The
configuration now sets Gear integration for every bench, and the same run gives 2.48 and 6.11 us with clean
edges.

**Goals on bench figures.** The one-sided pin shifts and the CSP bounds were first [[goal]] entries on
the benches' own figures, and the sign-off run ended in an error on the goals check, because signoff
records only the rows' figures. They are now rows without a bound, each with a goal on the row.

**CSP sweep hid the planted plate fault.** The stability post stopped with an error when the phase margin
was already under 55 deg at the fixture's 0.5 pF on CSP, which is exactly what the planted fault with
2.5 pF on AOUT does. The phase-margin rows then had no value, so the fault was reported as not caught. A
loop under the margin at the pin now leaves only the CSP figure out, and the phase-margin row fails as
it should (47.7 deg at tt with 10 pF).

**Fault patch against an old top level.** The patch that moves the amplifier's bias onto IB_CMP no longer
applied once the top level fed each block through its own supply sense source. It was remade against
the present top level with the same one-line change.

**One-sided cases by a string test.** The first one-sided pin cases chose the loaded pin by a string
comparison in the linearity deck's control block, and that run failed. Each case is now written out in
turn.

**Ratiometric deck lost its temperature.** The first ratiometric run printed the same periods at every
temperature and a drift of 0 ppm/C. Each branch needs `reset` after `alterparam`, and `reset` reloads the
circuit at the corner's temperature, which undid the `option temp` set before it. The temperature is now
set after each reset, and the post step fails when sensor A's period is the same at every temperature.

**Control vectors gone after the first transient.** The differential deck indexed a vector of sensor
values made before its loop, and every run after the first got an empty value. Each `tran` makes a new
current plot, and the vector stayed in the old one. The loop now runs over the values themselves (every
pair sums to 10 pF, so sensor B's value is computed from A's).

**Select change judged on the time step's scatter.** The first sign-off run counted 5 periods after
REFSEL at ff_hot, against 2 at tt and ss_cold. R2's 1.39 us periods scattered by 0.3 to 0.7 ns at the
0.5 ns step, up to 0.07% of the period, and the settled value was a single period. A rerun at 0.25 ns
counted 2. The select-change deck now steps at 0.25 ns, and the settled value is the mean of the last
three whole periods of each segment.

**Mode fault not caught at one corner.** In the first sign-off run the fault that wires R2 with three
units took D's error to 0.60 at tt and 0.47 at ff_hot, but at ss_cold R2's period (2.6 us with the
faulted 3.75 pF and the corner's high MIM) left only three whole periods in a reference run sized for
2.5 pF, and the post step, which averages four, refused it. The reference runs now last eight nominal
periods, so the MIM's corner spread and a miswired reference still leave four.

## Model

**Amplifier's bandwidth read against INN alone.** The first amplifier run took the open-loop gain as
v(AOUT)/v(INN), which read 19.7 MHz at 1 MHz. Its gain-frequency product was not flat (15 MHz at 100 kHz,
28 MHz at 10 MHz), because the injection at INN reaches VMID through the pair's tail and the ladder's
30 kOhm. The model then came out 0.24% long at tt and 0.35% at ss_cold. In the converter INN hardly moves,
so VMID stays put; the gain is now taken against INN - VMID, which is flat at 28.3 MHz from 100 kHz to
10 MHz. The step of INN between the two ramp directions in the 5 pF transient, 4.4 mV, agrees with it.

**Delay to the output edge left out the switches' charge.** With each delay taken from the trip point to
OSC at half the supply (or to the zero of the current into the force node), the model was 0.17% short at
tt, 5 ns a period. The edge is not where the charge stops: the switches and the sink's dump move charge
for a few nanoseconds after it. The ramp run now times each reversal as the ideal current step that moves
the same charge into the force node over 300 ns, which adds 2.2 ns at the lower threshold. The model then
agreed within 0.005% at tt, 0.035% at ss_cold and 0.009% at ff_hot.

**Comparator noise referred through the whole chain.** The input-referred noise at OUT, with the comparator
held at its trip point, showed spikes up to 0.2 V/sqrt(Hz): the chain's gain there is too large for a clean
quotient in .noise. The noise is now referred through the preamplifier's differential output.

**Cp read 3% low in the model.** The amplifier deck's VREF source carries an AC magnitude for its noise
run, and that also drove VMID during the Cp run, so Cp read 0.616 pF instead of 0.636 pF. Cp now comes
from the mux run (plates.sp), where VREF is DC only, each branch in turn with AOUT bootstrapped. The
period moves by about 0.1 ns.

**False difference between the sensor branches.** The mux run first injected through 1 F capacitors, and
the solver's rounding showed as a 0.4 fF difference between sensors A and B at 10 to 100 kHz. The
injection capacitors are now 1 mF, and the current is divided by v(INN).

## Production bench

**A bridge's unknown state counted as an edge.** The first production run at tt counted 327 where the
waveform gave 491, and the gate closed after 10 oscillator periods. The input bridge had two thresholds
(0.89 and 0.91 V), and between them it passes an unknown, which Icarus takes as a rising edge both on the
way in (0 to X) and on the way out (X to 1). Every bridge now has one threshold at half the supply.

**Icarus runs ahead of ngspice.** When ngspice rejects a time step after the logic has advanced, Icarus
cannot step back, and the shim reports a time reversal (3 ps at tt in the first run). Against a 100 ns
clock with 1 ns edges that is harmless, so the bench accepts reversals of up to 50 ps, prints their
number and the largest, and fails above that.

**Widened co-simulation wrapper gave no result.** With the count and windows at 18 bits, the production
run at tt never raised done. ngspice's Icarus shim keeps one 32-bit value a port, and on the wrapper's
40-bit input vector bits 32 to 39 (clk, rst_n, start and osc) never reached the logic. A small deck with
ideal sources showed the 40-bit wrapper dead and a split one counting 480. The wrapper's inputs are now
three ports of at most 32 bits, in the deck's pin order.

**A start register both clear and enable.** Verilator flagged run (SYNCASYNCNET) as the oscillator side's
asynchronous clear and the clock side's enable for loading the length. The clock side now has its own
copy, started.

**Select-change testbench case could not fail.** The oscillator's period stepped cleanly between two
measurements, and the partial period always fell before the start synchroniser's first edge, so the case
passed with one discarded period or none. The case now models settling (the period in progress is
partial and the next three are half a period longer), and with one fewer discarded period the count
comes out 8 high.

