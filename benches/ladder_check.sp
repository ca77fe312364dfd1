Threshold ladder: tap ratios against the VREF port, settled before each threshold swap
.include ../cells/threshold_ladder.spice
.include ../cells/comparator.spice
.include ../cells/integrator_amp.spice

Vdd vdd 0 {vdd}

* reference through 200 Ohm, as from the converter's pin
Vrefsrc vrefsrc 0 {vref}
Rref vrefsrc vref 200

* SEL as OUT and SELB as OUTB, 3 us period, 0.3 V selected first
Vsel sel 0 PULSE({vdd} 0 1.5u 2n 2n 1.498u 3u)
Vselb selb 0 PULSE(0 {vdd} 1.5u 2n 2n 1.498u 3u)

* Comparator on VTH. AOUT ramps at 0.4 V/us and reaches each threshold as SEL swaps, as in the
* converter. On the ramp the comparator's tail follows AOUT and draws a few nA through the input
* pair's Cgs out of VTH, which moves the active tap by about 0.1 mV. That is most of the error here.
Vaout aout 0 PWL(0 {0.75*vref} 1.5u {0.25*vref} 3u {0.75*vref} 4.5u {0.25*vref} 6u {0.75*vref}
+ 7.5u {0.25*vref} 9u {0.75*vref} 10.5u {0.25*vref} 12u {0.75*vref})
Ibcmp ibcmp 0 2u
XCMP vdd 0 aout vth ibcmp out outb comparator

* amplifier on VMID as a follower, since its inputs sit together in the converter, loaded with the
* 5 pF sensor
Ibamp ibamp 0 2u
XAMP vdd 0 vmid follow follow ibamp integrator_amp
Cfollow follow 0 5p

XDUT vref 0 sel selb vth vmid threshold_ladder

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear
save v(vref) v(xdut.high) v(vmid) v(xdut.low) v(vth)
tran 0.5n 12u 0 0.5n

* LOW just before SEL falls and HIGH just before it rises, VMID at both, in the third and fourth
* periods. Each error is relative to the tap's own fraction of the VREF port.
meas tran low_a find v(xdut.low) at=7.495u
meas tran low_b find v(xdut.low) at=10.495u
meas tran high_a find v(xdut.high) at=8.995u
meas tran high_b find v(xdut.high) at=11.995u
meas tran mid_a find v(vmid) at=7.495u
meas tran mid_b find v(vmid) at=8.995u
meas tran mid_c find v(vmid) at=10.495u
meas tran mid_d find v(vmid) at=11.995u
meas tran ref_a find v(vref) at=7.495u
meas tran ref_b find v(vref) at=8.995u
meas tran ref_c find v(vref) at=10.495u
meas tran ref_d find v(vref) at=11.995u
meas tran vth_low_v find v(vth) at=10.495u
meas tran vth_high_v find v(vth) at=11.995u

let low_error = 100 * max(abs(low_a / (0.25 * ref_a) - 1), abs(low_b / (0.25 * ref_c) - 1))
let high_error = 100 * max(abs(high_a / (0.75 * ref_b) - 1), abs(high_b / (0.75 * ref_d) - 1))
let mid_error = 100 * max(max(abs(mid_a / (0.5 * ref_a) - 1), abs(mid_b / (0.5 * ref_b) - 1)), max(abs(mid_c / (0.5 * ref_c) - 1), abs(mid_d / (0.5 * ref_d) - 1)))
let vth_low_error = 100 * abs(vth_low_v / (0.25 * ref_c) - 1)
let vth_high_error = 100 * abs(vth_high_v / (0.75 * ref_d) - 1)
let tap_error = max(max(low_error, high_error), mid_error)
echo "high_error_pct = $&high_error"
echo "vmid_error_pct = $&mid_error"
echo "low_error_pct = $&low_error"
echo "vth_low_error_pct = $&vth_low_error"
echo "vth_high_error_pct = $&vth_high_error"
echo "tap_error_pct = $&tap_error"
.endc
.end
