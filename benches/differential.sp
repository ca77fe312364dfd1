Differential mode: periods of sensor A, sensor B, R1 and R2 for five sensor pairs
.include ../cells/capfreq_blocks.spice
.include ../cells/capfreq.spice
.include fixture.sp
XDUT vdd vss vref iref csn csnb csp refsel bsel osc capfreq

.ic v(csp)=0.6 v(csn)=0.6 v(csnb)=0.6 v(xdut.inn)=0.6 v(osc)={vdd}

.control
set num_threads=1
set wr_singlescale

* Each sensor run lasts 4 us plus five periods of its own capacitor at 0.62 us/pF, so that the post step
* averages four whole periods, which the 0.5 ns step's edge scatter needs for the zero.
op
let step_s = 0.5e-9 / v(stepflag)
set tstep = "$&step_s"
save v(osc)

* References, with both sensors at 5 pF: R1 (5 pF) and R2 (2.5 pF). They run for eight nominal periods,
* because the MIM's corner spread and a miswired reference must still leave four whole periods.
alterparam refsel=1
foreach reference 1 2
  let select_b = $reference - 1
  set bselect = "$&select_b"
  alterparam bsel=$bselect
  let stop_s = 4e-6 + 8 * 0.62e-6 * 5 / $reference
  set tstop = "$&stop_s"
  reset
  tran $tstep $tstop
  wrdata differential_r{$reference}.txt v(osc)
end
alterparam refsel=0

* sensor A, then sensor B, of each pair; every pair sums to 10 pF
foreach capa 5 2 3.5 6.5 8
  let cb = 10 - $capa
  set capb = "$&cb"
  alterparam csensor={$capa}p
  alterparam csensorb={$capb}p
  foreach side 0 1
    alterparam bsel=$side
    let stop_s = 4e-6 + 5 * 0.62e-6 * ($capa * (1 - $side) + $capb * $side)
    set tstop = "$&stop_s"
    reset
    tran $tstep $tstop
    wrdata differential_{$capa}_{$side}.txt v(osc)
  end
end
.endc
.end
