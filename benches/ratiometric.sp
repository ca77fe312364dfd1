Ratiometric reading at 5 pF: sensor A, R1 and R2 at -40, 0, 27, 55 and 85 C
.include ../cells/capfreq_blocks.spice
.include ../cells/capfreq.spice
.include fixture.sp
XDUT vdd vss vref iref csn csnb csp refsel bsel osc capfreq

.ic v(csp)=0.6 v(csn)=0.6 v(csnb)=0.6 v(xdut.inn)=0.6 v(osc)={vdd}

.control
set num_threads=1
set wr_singlescale
op
let step_s = 0.5e-9 / v(stepflag)
set tstep = "$&step_s"
save v(osc)

* sensor A, R1 and R2, each for 3 us plus five of its periods
* reset reloads the circuit at the corner's temperature, so temp is set after it
foreach celsius -40 0 27 55 85
  alterparam refsel=0
  alterparam bsel=0
  reset
  option temp=$celsius
  tran $tstep 18.5u
  wrdata ratiometric_{$celsius}_a.txt v(osc)
  alterparam refsel=1
  reset
  option temp=$celsius
  tran $tstep 18.5u
  wrdata ratiometric_{$celsius}_r1.txt v(osc)
  alterparam bsel=1
  reset
  option temp=$celsius
  tran $tstep 10.75u
  wrdata ratiometric_{$celsius}_r2.txt v(osc)
end
.endc
.end
