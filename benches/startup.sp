Start-up at 5 pF from the supply ramp
.include ../cells/capfreq.spice
.include fixture.sp
.param ramp=1

.control
set num_threads=1
set wr_singlescale
save v(osc)
tran 2n 40u
wrdata startup.txt v(osc)
.endc
.end
