Design review
=============

The plan was read against the specification before any circuit was drawn, by readers who worked concrete
cases by hand. A second reading of the plan added cases 11 and 12. The table keeps every case that held,
its severity, what was done about it and the run or test that covers it. Where the covering run has been
made, its result is in the block-run record or in the sign-off report.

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
     - startup bench (settled period 3.050 to 3.058 us, start-up 11.5 to 13.8 us) and drift bench; the
       production bench comes with the test logic and is listed as pending
   * - 5
     - A start pulse of one clock is seen by an oscillator edge only a few percent of the time.
     - serious
     - start is a level held until done.
     - logic bench, listed as pending until the test logic is built
   * - 6
     - The jitter estimate left out the sources' current noise and counted decision noise once.
     - serious (stretch row)
     - The model carries both terms, weighted 1, 2, 1 over three decisions. The stretch row is expected to
       print as unmet (about 300 ppm against 50).
     - model bench, listed as pending until the model is built
   * - 7
     - The MIM moves about 11.5% over the capacitor corners, so a window of 10% would fail good dies.
     - minor
     - The window bounds are pins. The datasheet gives them from the corner spread (about 420 to 570 counts).
     - production bench, pending
   * - 8
     - The model's finite-gain term left out C/A0.
     - minor
     - Full charge term in the model.
     - model_agreement row, pending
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
     - logic bench cases for a one-clock start low after done, on a good and a bad die; pending until the test
       logic is built
   * - 12
     - No row shows that REFSEL selects a correct 5 pF reference. The production bench compares the count with
       the same waveform's periods, so a 4 pF reference or a mux that ignores REFSEL still passes.
     - serious
     - The production bench fits a 10 pF sensor and drives the datasheet window pins. It fails unless pass is
       high at every corner and the typical count is within 3% of 480.
     - production bench, pending until the test logic is built
