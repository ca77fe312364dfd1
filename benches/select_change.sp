Select change while converting: sensor A (5 pF), then BSEL to sensor B (8 pF), then REFSEL to R2
.include ../cells/capfreq_blocks.spice
.include ../cells/capfreq.spice
.include fixture.sp
.param bsel_at=14.2u refsel_at=43.7u
XDUT vdd vss vref iref csn csnb csp refselstep bselstep osc capfreq

* selects stepped through 1 kOhm as in the fixture, whose own select nodes are left unused
VBSELSTEP bselstepsrc 0 PWL(0 0 {bsel_at} 0 {bsel_at + 1n} {vdd})
RBSELSTEP bselstepsrc bselstep 1k
VREFSELSTEP refselstepsrc 0 PWL(0 0 {refsel_at} 0 {refsel_at + 1n} {vdd})
RREFSELSTEP refselstepsrc refselstep 1k

.ic v(csp)=0.6 v(csn)=0.6 v(csnb)=0.6 v(xdut.inn)=0.6 v(osc)={vdd}

.control
set num_threads=1
set wr_singlescale
alterparam csensorb=8p
reset
op

* A quarter of the other benches' step, because at 0.5 ns the edges alone scatter R2's 1.4 us period
* by 0.04%, nearly the 0.05% that the post step judges.
let step_s = 0.25e-9 / v(stepflag)
set tstep = "$&step_s"
save v(osc) v(bselstep) v(refselstep)
tran $tstep 56u
wrdata select_change.txt v(osc) v(bselstep) v(refselstep)
.endc
.end
