Drift at 5 pF: periods at -40, 0, 27, 55 and 85 C
.include ../cells/capfreq_blocks.spice
.include ../cells/capfreq.spice
.include fixture.sp
XDUT vdd vss vref iref csn csnb csp refsel bsel osc capfreq

.ic v(csp)=0.6 v(csn)=0.6 v(xdut.inn)=0.6 v(osc)={vdd}

.control
set num_threads=1
set wr_singlescale
save v(osc) i(vdd)

* the supply current printed at each temperature shows that the models moved
foreach celsius -40 0 27 55 85
  option temp=$celsius
  tran 2n 14u
  meas tran supply_a avg i(vdd) from=6u to=14u
  wrdata drift_{$celsius}.txt v(osc)
end
.endc
.end
