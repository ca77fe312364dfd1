# Comparator delay, drawn

The plan gives the comparator 6 ns a threshold on the 0.4 V/us ramp (`comparator_ramp.delay_ns`, the mean of the delays at 0.9 V and 0.3 V). The schematic takes 4.87 ns at tt (`signoff sim signoff/comparator.toml comparator_ramp --corner tt --schematic`). The one-row layout of 52b050d took 8.4 to 8.7 ns, and the first two-row redraw 7.15 to 7.45 ns (7.44 ns at tt). None of the three attempts below reached 6 ns. The third is kept, and `signoff run signoff/comparator.toml` gives 7.40 ns at tt, 6.99 ns at ss_cold and 7.42 ns at ff_hot, with 313.8 fF of wiring.

Every tt figure below was taken the same way. The layout was built with `make build/layout/comparator.gds`, checked and extracted with `signoff run signoff/comparator.toml --only drc,lvs,pex` (DRC and LVS clean each time), and the two 0.4 V/us ramps of benches/comparator_ramp.sp were then run at tt on build/signoff/comparator/netlists/comparator.spice. That deck gives exactly the figure of the full bench (7.44325 ns on the first redraw in both).

## Where the time goes

With every wiring capacitor removed from the extraction the first redraw takes 4.93 ns, so its wiring costs 2.5 ns. Removing the wiring of one net at a time shows that almost all of it sits on the fast nets, and that the late, low-current nodes are the most sensitive:

| Net | ns per fF of wiring (first redraw, tt) |
|---|---|
| PUSHPULL | 0.24 |
| DECIDE | 0.15 |
| DECIDEB | 0.07 |
| MIRROR | 0.05 |
| GAIN1, GAIN2 | 0.03 |
| PRE1, PRE2 | 0.02 |

Coupling between a stage's input and its output counts far more than the table shows, because the stage's gain multiplies it. In the first attempt 0.5 fF from GAIN2 to PUSHPULL alone cost 0.47 ns.

Splitting the loads XM5 to XM8 into halves for the common centroid costs 0.3 ns before any wiring (5.23 ns against 4.93 ns with no wiring capacitors). The halves (1.1 um and 0.725 um) fall in narrower model bins than the whole devices (2.2 um and 1.45 um), which moves the ratio of the cross-coupled devices to the diodes. This is a cost of the required arrangement, not of the wiring, and it could only be removed by a size change in the schematic and the sizing table.

## Attempt 1: stages as a PMOS row over an NMOS row

The gain pair (ABBA) and the loads (halves in common centroid) went into two shared rings, with the push-pull, decision and output stages in the same rows, so that every fast net became a few metal2 buses joined by one metal3 riser between the rows. The resistors went side by side in one ring between dummies. The wiring on DECIDE, DECIDEB and MIRROR fell by about a third, but the risers stood 0.8 um apart in signal order, so each stage's input ran beside its output. XM9 and XM12 also took their gates straight onto the gain nets' risers, which passed over their own drains.

Result: 7.76 ns at tt (worse than 7.44 ns), 313.6 fF of wiring.

## Attempt 2: risers apart and off the drains

The risers of nets that swing in opposite directions were set 1.6 um apart, and the gain risers moved over the loads. XM9 and XM12 now reach GAIN1 and GAIN2 by metal1 stubs from their gates up to buses above the gate line, so that no gain riser passes their drains. The LIMIT diode went beside the sinks that share its gate, and LIMIT leaves the row at its far end instead of beside PUSHPULL. The GAIN2 to PUSHPULL coupling fell from 0.5 fF to 0.11 fF.

Result: 7.49 ns at tt, 316.1 fF of wiring.

## Attempt 3: one bus level for the fast nets

The buses of the stages do not overlap along the row, so every fast net of each row was put on the bus level nearest the gates. Each riser then runs only from the NMOS level next to the gate line to the PMOS level next to its gate line, and the columns of the small devices are carried on 1.4 um instead of 2.0 um. PUSHPULL fell to 2.76 fF and DECIDE to 3.73 fF.

Result: 7.40 ns at tt, 313.8 fF of wiring. This layout is kept.

## What is left

The kept layout takes 5.23 ns with its wiring capacitors removed, so its wiring still costs 2.2 ns. Removing the wiring of PUSHPULL alone gives 6.66 ns and of DECIDE alone 6.73 ns, so these two nets carry 0.7 ns each. Most of it is capacitance to the rails from the rings and wells that every device in this generator style needs, and coupling inside XM11, XM12 and XM13 between gate contacts and drain columns. A further step would need a denser output stage (the PMOS and NMOS of each stage with their drains facing across one well edge, without full rings between them) or more current in the push-pull and decision stages, which is a change of the sizing.
