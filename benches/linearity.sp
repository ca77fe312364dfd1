Linearity: periods at 2, 4, 6, 8 and 10 pF
.include ../cells/capfreq_blocks.spice
.include ../cells/capfreq.spice
.include fixture.sp
XDUT vdd vss vref iref csn csnb csp refsel bsel osc capfreq

* Series-resistance case: the sensor moves into this branch, 1 kOhm in series with its plate.
* The branch holds 1 aF for every other run.
RSERIES csn seriesplate 1k
CSERIES seriesplate csp 1e-18

.ic v(csp)=0.6 v(csn)=0.6 v(xdut.inn)=0.6 v(osc)={vdd}

.control
set num_threads=1
set wr_singlescale

* bias nodes and each block's supply current at the range ends, for the table beside the sizing presets
set bias_nodes = ( v(iref) v(xdut.xbias.ncas) v(xdut.xbias.pcas) v(xdut.xamp.vnull) v(xdut.vmid) )
set block_supplies = ( i(v.xdut.vidd_bias) i(v.xdut.vidd_amp) i(v.xdut.vidd_cmp) i(v.xdut.viref_ladder) i(v.xdut.vidd_steer) i(v.xdut.vidd_mux) )
op
let step_s = 0.5e-9 / v(stepflag)
set tstep = "$&step_s"
if v(trapflag) > 0.5
  option method=trap
end
save v(osc) $bias_nodes $block_supplies

* three rising edges after the first ramp, whatever the capacitance
foreach picofarads 2 4 6 8 10
  let capacitance = $picofarads * 1e-12
  alter csense $&capacitance
  let stop = (1.8 * $picofarads + 0.5) * 1e-6
  tran $tstep $&stop
  wrdata linearity_{$picofarads}p.txt v(osc)
  wrdata bias_{$picofarads}p.txt v(osc) $bias_nodes $block_supplies
end

* sensor-pin parasitics: 2 pF from each pin in place of 0.5 pF
alter cpinn 2e-12
alter cpinp 2e-12
foreach picofarads 2 4 6 8 10
  let capacitance = $picofarads * 1e-12
  alter csense $&capacitance
  let stop = (1.8 * $picofarads + 0.5) * 1e-6
  tran $tstep $&stop
  wrdata linearity_pins_{$picofarads}p.txt v(osc)
end
alter cpinn 0.5e-12
alter cpinp 0.5e-12

* the sensor behind 1 kOhm
alter csense 1e-18
foreach picofarads 2 4 6 8 10
  let capacitance = $picofarads * 1e-12
  alter cseries $&capacitance
  let stop = (1.8 * $picofarads + 0.5) * 1e-6
  tran $tstep $&stop
  wrdata linearity_series_{$picofarads}p.txt v(osc)
end
alter cseries 1e-18

* one-sided pin loads at 5 pF: the fixture, then 10 pF more from CSN, then from CSP, to VSS
alter csense 5e-12
tran $tstep 9.5u
wrdata linearity_side_fixture.txt v(osc)
alter cpinn 10.5e-12
tran $tstep 9.5u
wrdata linearity_side_csn.txt v(osc)
alter cpinn 0.5e-12
alter cpinp 10.5e-12
tran $tstep 9.5u
wrdata linearity_side_csp.txt v(osc)
alter cpinp 0.5e-12
.endc
.end
