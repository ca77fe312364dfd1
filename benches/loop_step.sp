Loop step: the integrator loop's settling after the current into INN reverses
.include ../cells/capfreq_blocks.spice
.include ../cells/capfreq.spice
.include fixture.sp
XDUT vdd vss vref iref csn csnb csp refsel bsel osc capfreq

.ic v(csp)=0.6 v(csn)=0.6 v(xdut.inn)=0.6 v(osc)={vdd}

* Each OSC edge reverses the 2 uA into the sensor's plate, a current step into the closed loop.
* The virtual ground INN kicks and settles back to VMID with the loop's own dynamics.
.control
set num_threads=1
save v(osc) v(xdut.inn) v(xdut.vmid)
let stop = 1.8 * @csense[capacitance] * 1e6 + 1e-6
tran 0.1n $&stop
let error = v(xdut.inn) - v(xdut.vmid)
meas tran rise_s when v(osc)=0.9 rise=2
meas tran fall_s when v(osc)=0.9 fall=2
foreach edge rise fall
  let begin = {$edge}_s
  let settle_from = begin + 250n
  let settle_to = begin + 300n
  meas tran final_{$edge} avg error from=$&settle_from to=$&settle_to
  meas tran high_{$edge} max error from=$&begin to=$&settle_to
  meas tran low_{$edge} min error from=$&begin to=$&settle_to
  let excursion = max(high_{$edge} - final_{$edge}, final_{$edge} - low_{$edge})
  let outside = abs(error - final_{$edge}) - 0.1 * excursion
  meas tran settled_{$edge} when outside=0 cross=last from=$&begin to=$&settle_to
  let kick_mv = 1000 * excursion
  let settle_ns = 1e9 * (settled_{$edge} - begin)
  echo "kick_{$edge}_mv = $&kick_mv"
  echo "settle_{$edge}_ns = $&settle_ns"
end
.endc
.end
