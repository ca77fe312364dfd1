Supply sensitivity at 5 pF: period at 1.62 V and at 1.98 V
.include ../cells/capfreq_blocks.spice
.include ../cells/capfreq.spice
.include fixture.sp
XDUT vdd vss vref iref csn csnb csp refsel bsel osc capfreq

.ic v(csp)=0.6 v(csn)=0.6 v(xdut.inn)=0.6 v(osc)={vdd}

.control
set num_threads=1
set wr_singlescale
save v(osc) v(xdut.iup)

alterparam vdd=1.62
reset
tran 2n 14u
meas tran iup_low_v avg v(xdut.iup) from=6u to=14u
wrdata supply_low.txt v(osc)

alterparam vdd=1.98
reset
tran 2n 14u
meas tran iup_high_v avg v(xdut.iup) from=6u to=14u
wrdata supply_high.txt v(osc)
.endc
.end
