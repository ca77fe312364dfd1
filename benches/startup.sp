Start-up at 5 pF from the supply ramp
.include ../cells/capfreq_blocks.spice
.include ../cells/capfreq.spice
.include fixture.sp
XDUT vdd vss vref iref csn csnb csp refsel bsel osc capfreq
.param ramp=1

.control
set num_threads=1
set wr_singlescale
op
let step_s = 0.5e-9 / v(stepflag)
set tstep = "$&step_s"
if v(trapflag) > 0.5
  option method=trap
end
save v(osc)
tran $tstep 40u
wrdata startup.txt v(osc)
.endc
.end
