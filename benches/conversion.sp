Conversion at 5 pF: period and supply power
.include ../cells/capfreq_blocks.spice
.include ../cells/capfreq.spice
.include fixture.sp
XDUT vdd vss vref iref csn csnb csp refsel bsel osc capfreq

* start inside the thresholds on the falling ramp, with the plates at the virtual ground
.ic v(csp)=0.6 v(csn)=0.6 v(xdut.inn)=0.6 v(osc)={vdd}

.control
set num_threads=1
set wr_singlescale

* bias nodes and each block's supply current, for the table beside the sizing presets
set bias_nodes = ( v(iref) v(xdut.xbias.ncas) v(xdut.xbias.pcas) v(xdut.xamp.vnull) v(xdut.vmid) )
set block_supplies = ( i(v.xdut.vidd_bias) i(v.xdut.vidd_amp) i(v.xdut.vidd_cmp) i(v.xdut.viref_ladder) i(v.xdut.vidd_steer) i(v.xdut.vidd_mux) )
op
let step_s = 0.5e-9 / v(stepflag)
set tstep = "$&step_s"
if v(trapflag) > 0.5
  option method=trap
end
save v(osc) i(vdd) $bias_nodes $block_supplies
tran $tstep 14u
wrdata conversion.txt v(osc) i(vdd)
wrdata bias_5p.txt v(osc) $bias_nodes $block_supplies
.endc
.end
