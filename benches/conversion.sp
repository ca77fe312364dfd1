Conversion at 5 pF: period and supply power
.include ../cells/capfreq_blocks.spice
.include ../cells/capfreq.spice
.include fixture.sp
XDUT vdd vss vref iref csn csp refsel osc capfreq

* start inside the thresholds on the falling ramp, with the plates at the virtual ground
.ic v(csp)=0.6 v(csn)=0.6 v(xdut.inn)=0.6 v(osc)={vdd}

.control
set num_threads=1
set wr_singlescale
op
let step_s = 0.5e-9 / v(stepflag)
set tstep = "$&step_s"
if v(trapflag) > 0.5
  option method=trap
end
save v(osc) i(vdd)
tran $tstep 14u
wrdata conversion.txt v(osc) i(vdd)
.endc
.end
