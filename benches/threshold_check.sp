Threshold at each upper crossing, 5 pF
.include ../cells/capfreq_blocks.spice
.include ../cells/capfreq.spice
.include fixture.sp
XDUT vdd vss vref iref csn csnb csp refsel bsel osc capfreq

.ic v(csp)=0.6 v(csn)=0.6 v(xdut.inn)=0.6 v(osc)={vdd}

* VTH just before AOUT reaches the upper threshold shows whether the selector has settled
.control
set num_threads=1
save v(osc) v(csp) v(xdut.vth)
tran 2n 14u
meas tran vth_upper_1_v find v(xdut.vth) when v(csp)=0.85 rise=1
meas tran vth_upper_2_v find v(xdut.vth) when v(csp)=0.85 rise=2
meas tran vth_upper_3_v find v(xdut.vth) when v(csp)=0.85 rise=3
meas tran aout_peak_v max v(csp) from=4u to=14u
meas tran aout_floor_v min v(csp) from=4u to=14u
.endc
.end
