Comparator on slow ramps through each threshold
.include ../cells/comparator.spice

* Threshold as a fraction of VREF, ramp direction and slope (V/s). The control section
* sets them for each run.
.param fraction=0.75 direction=1 slope=0.4e6
.param threshold={fraction*vref}
.param start={threshold-direction*0.1}
.param finish={threshold+direction*0.1}
.param settle=300n

Vdd vdd 0 {vdd}

* bias sink with the reference current's own source impedance
Iib ib 0 {iref}
Rib ib 0 100meg
Cib ib 0 1p

* threshold from a ladder tap, 20 kOhm and 200 fF
Vtap tap 0 {threshold}
Rtap tap inn 20k
Ctap inn 0 200f

* integrator output, settled 0.1 V away, then a ramp through the threshold
Vramp ramp 0 dc {threshold} pwl(0 {start} {settle} {start} {settle+0.2/slope} {finish})
Rramp ramp inp 100

XDUT vdd 0 inp inn ib out outb comparator

* switch gates and output buffers
Cout out 0 30f
Coutb outb 0 30f
Xload_out out 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1
Xload_outb outb 0 0 vdd vdd load_outb sky130_fd_sc_hd__inv_1

* half supply, the output's switching level
Vhalf half 0 {vdd/2}

.control
set num_threads=1

* Static offsets. A failed measure leaves its vector undefined, so the let that uses it
* stops the run with an error instead of printing a stale number.
op
let level = v(tap)
set threshold_up = "$&level"
let low = level - 0.01
let high = level + 0.01
dc vramp $&low $&high 10u
meas dc trip_up_v when v(out)=v(half) cross=1
let offset = (trip_up_v - $threshold_up) * 1000
set offset_up = "$&offset"

alterparam fraction=0.25
alterparam direction=-1
reset
op
let level = v(tap)
set threshold_dn = "$&level"
let low = level - 0.01
let high = level + 0.01
dc vramp $&low $&high 10u
meas dc trip_dn_v when v(out)=v(half) cross=1
let offset = (trip_dn_v - $threshold_dn) * 1000
set offset_dn = "$&offset"

* AOUT rising through 0.9 V
alterparam fraction=0.75
alterparam direction=1

alterparam slope=0.4e6
reset
tran 50p 900n
meas tran in_up_04_s when v(inp)=v(tap) cross=1
meas tran out_up_04_s when v(out)=v(half) cross=1
meas tran last_up_04_s when v(out)=v(half) cross=last
meas tran idd_low_a avg i(vdd) from=100n to=290n
meas tran idd_high_a avg i(vdd) from=810n to=890n
let delay = (out_up_04_s - in_up_04_s) * 1e9
let extra = (last_up_04_s - out_up_04_s) * 1e9
let low = -idd_low_a * 1e6
let high = -idd_high_a * 1e6
set up_04 = "$&delay"
set chatter_up_04 = "$&extra"
set supply_low = "$&low"
set supply_high = "$&high"

alterparam slope=0.2e6
reset
tran 50p 1400n
meas tran in_up_02_s when v(inp)=v(tap) cross=1
meas tran out_up_02_s when v(out)=v(half) cross=1
meas tran last_up_02_s when v(out)=v(half) cross=last
let delay = (out_up_02_s - in_up_02_s) * 1e9
let extra = (last_up_02_s - out_up_02_s) * 1e9
set up_02 = "$&delay"
set chatter_up_02 = "$&extra"

alterparam slope=1e6
reset
tran 50p 600n
meas tran in_up_10_s when v(inp)=v(tap) cross=1
meas tran out_up_10_s when v(out)=v(half) cross=1
meas tran last_up_10_s when v(out)=v(half) cross=last
let delay = (out_up_10_s - in_up_10_s) * 1e9
let extra = (last_up_10_s - out_up_10_s) * 1e9
set up_10 = "$&delay"
set chatter_up_10 = "$&extra"

* AOUT falling through 0.3 V
alterparam fraction=0.25
alterparam direction=-1

alterparam slope=0.4e6
reset
tran 50p 900n
meas tran in_dn_04_s when v(inp)=v(tap) cross=1
meas tran out_dn_04_s when v(out)=v(half) cross=1
meas tran last_dn_04_s when v(out)=v(half) cross=last
let delay = (out_dn_04_s - in_dn_04_s) * 1e9
let extra = (last_dn_04_s - out_dn_04_s) * 1e9
set dn_04 = "$&delay"
set chatter_dn_04 = "$&extra"

alterparam slope=0.2e6
reset
tran 50p 1400n
meas tran in_dn_02_s when v(inp)=v(tap) cross=1
meas tran out_dn_02_s when v(out)=v(half) cross=1
meas tran last_dn_02_s when v(out)=v(half) cross=last
let delay = (out_dn_02_s - in_dn_02_s) * 1e9
let extra = (last_dn_02_s - out_dn_02_s) * 1e9
set dn_02 = "$&delay"
set chatter_dn_02 = "$&extra"

alterparam slope=1e6
reset
tran 50p 600n
meas tran in_dn_10_s when v(inp)=v(tap) cross=1
meas tran out_dn_10_s when v(out)=v(half) cross=1
meas tran last_dn_10_s when v(out)=v(half) cross=last
let delay = (out_dn_10_s - in_dn_10_s) * 1e9
let extra = (last_dn_10_s - out_dn_10_s) * 1e9
set dn_10 = "$&delay"
set chatter_dn_10 = "$&extra"

* Figures. Chatter is the time between the first and the last crossing of VDD/2 on OUT,
* summed over the six ramps, so it is 0 when OUT switches once on every ramp.
let difference = $offset_up - $offset_dn
let chatter = $chatter_up_02 + $chatter_up_04 + $chatter_up_10 + $chatter_dn_02 + $chatter_dn_04 + $chatter_dn_10
let mean_delay = ($up_04 + $dn_04) / 2
echo "delay_ns = $&mean_delay"
echo "t_up_ns = $up_04"
echo "t_dn_ns = $dn_04"
echo "t_up_ns_0p2 = $up_02"
echo "t_dn_ns_0p2 = $dn_02"
echo "t_up_ns_1p0 = $up_10"
echo "t_dn_ns_1p0 = $dn_10"
echo "offset_0p9_mv = $offset_up"
echo "offset_0p3_mv = $offset_dn"
echo "offset_difference_mv = $&difference"
echo "chatter_ns = $&chatter"
echo "supply_low_ua = $supply_low"
echo "supply_high_ua = $supply_high"
.endc
.end
