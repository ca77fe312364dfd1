Model block run: delay from each trip point to the current's reversal, on the ramps of 2 to 10 pF
.include sources.spice

* The ramp slope is set for each run. The trip points and the ramp currents come from the earlier
* block runs through sources.spice (trip_high, trip_low, current).
.param capacitance=5p
.param slope={current/capacitance}
.param settle=300n lead=0.1
.param t1={settle} t2={settle+2*lead/slope} t3={t2+100n} t4={t3+settle} t5={t4+2*lead/slope}
.csparam stop={t5+300n} level_high={trip_high} level_low={trip_low}

VDD vdd 0 {vdd}
VREFSRC vrefsrc 0 {vref}
RREF vrefsrc vref 200

* mirror from the bench's reference current, feeding the comparator and the steering
IREFSRC 0 iref {iref}
RIREF iref 0 100meg
CIREF iref 0 1p
XBIAS vdd 0 iref iup idn ib_amp ib bias_mirror
XDAMP damp damp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
VAMP damp ib_amp 0

* integrator output: up through the upper trip point, a quick return above the lower one, then
* down through it, each crossing at the ramp slope
VRAMP ramp 0 pwl(0 {trip_high-lead} {t1} {trip_high-lead} {t2} {trip_high+lead} {t3} {trip_low+lead}
+ {t4} {trip_low+lead} {t5} {trip_low-lead})
RRAMP ramp inp 100

XCMP vdd 0 inp vth ib osc outb comparator
XLADDER vref 0 osc outb vth vmid threshold_ladder

* steering into the virtual ground; the current through VFORCE reverses when a decision takes effect
XSTEER vdd 0 iup idn iforce osc outb steering
VFORCE iforce 0 {vref/2}

* OSC load, the devices of sky130_fd_sc_hd__inv_1
XLOADN oscb osc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLOADP oscb osc vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top-level wire loads
Cw_vth vth 0 10f
Cw_osc osc 0 15f
Cw_outb outb 0 15f
Cw_vmid vmid 0 10f
Cw_aout inp 0 20f
Cw_iup iup 0 10f
Cw_idn idn 0 10f
Cw_iforce iforce 0 10f

* start on the lower ramp with the upper threshold selected; the loop is bistable at rest
.ic v(osc)=0 v(outb)={vdd}

.control
set num_threads=1

* Each reversal is timed as the ideal step, from the current before it to the current after it,
* that moves the same charge into VFORCE from 50 ns before the crossing to 250 ns after it. The
* switches' charge and a slow hand-over then count as delay.
foreach picofarads 2 4 6 8 10
  let farads = $picofarads * 1e-12
  alterparam capacitance = $&farads
  reset
  tran 0.1n $&stop 0 0.25n
  meas tran crossing when v(inp)=$&level_high cross=1
  let t0 = crossing - 50n
  let t0b = crossing - 10n
  let t1a = crossing + 200n
  let t1 = crossing + 250n
  meas tran before avg i(vforce) from=$&t0 to=$&t0b
  meas tran after avg i(vforce) from=$&t1a to=$&t1
  meas tran charge integ i(vforce) from=$&t0 to=$&t1
  let step = (charge - after * t1 + before * t0) / (before - after)
  let delay = (step - crossing) * 1e9
  echo "delay_high_ns_$picofarads = $&delay"

  meas tran crossing when v(inp)=$&level_low cross=1
  let t0 = crossing - 50n
  let t0b = crossing - 10n
  let t1a = crossing + 200n
  let t1 = crossing + 250n
  meas tran before avg i(vforce) from=$&t0 to=$&t0b
  meas tran after avg i(vforce) from=$&t1a to=$&t1
  meas tran charge integ i(vforce) from=$&t0 to=$&t1
  let step = (charge - after * t1 + before * t0) / (before - after)
  let delay = (step - crossing) * 1e9
  echo "delay_low_ns_$picofarads = $&delay"
end
.endc
.end
