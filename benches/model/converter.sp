Model: the whole converter at 5 pF
.include sources.spice
.include top.spice
XDUT vdd vss vref iref csn csnb csp refsel bsel osc capfreq

* start inside the thresholds on the falling ramp, with the plates at the virtual ground
.ic v(csp)=0.6 v(csn)=0.6 v(xdut.inn)=0.6 v(osc)={vdd}

.control
set num_threads=1
set wr_singlescale
save v(osc)
tran 0.5n 14u
wrdata converter.txt v(osc)
.endc
.end
