Conversion at 5 pF: period and supply power
.include ../cells/capfreq.spice
.include fixture.sp

* start inside the thresholds on the falling ramp, with the plates at the virtual ground
.ic v(csp)=0.6 v(csn)=0.6 v(xdut.inn)=0.6 v(osc)={vdd}

.control
set num_threads=1
set wr_singlescale
save v(osc) i(vdd)
tran 2n 14u
wrdata conversion.txt v(osc) i(vdd)
.endc
.end
