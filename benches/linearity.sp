Linearity: periods at 2, 4, 6, 8 and 10 pF
.include ../cells/capfreq.spice
.include fixture.sp

.ic v(csp)=0.6 v(csn)=0.6 v(xdut.inn)=0.6 v(osc)={vdd}

.control
set num_threads=1
set wr_singlescale
save v(osc)

* three rising edges after the first ramp, whatever the capacitance
foreach picofarads 2 4 6 8 10
  let capacitance = $picofarads * 1e-12
  alter csense $&capacitance
  let stop = (1.8 * $picofarads + 0.5) * 1e-6
  tran 2n $&stop
  wrdata linearity_{$picofarads}p.txt v(osc)
end
.endc
.end
