Model block run: ladder thresholds, comparator trip points and decision noise
.include sources.spice
.options sparse
.param state=0 servo=1

VDD vdd 0 {vdd}
VREFSRC vrefsrc 0 {vref}
RREF vrefsrc vref 200

* comparator bias with the reference current's source impedance
IIB ib 0 {iref}
RIB ib 0 100meg
CIB ib 0 1p

* state 0 selects the upper threshold (SEL low), state 1 the lower
XLADDER vref 0 sel selb vth vmid threshold_ladder
VSEL sel 0 {vdd*state}
VSELB selb 0 {vdd*(1-state)}

XCMP vdd 0 inp vth ib out outb comparator

* The servo holds INP at the trip point through a large inductor, so that OUT rests inside its
* linear range for .noise; the injection reaches INP alone above a few hertz. Noise is referred to
* the input through the preamplifier's outputs, because the whole chain's gain at the trip point is
* too large for a clean quotient.
BSERVO target 0 V = v(vth) + servo*({vdd}/2 - v(out))
LSERVO target inp 1G
VINJECT inject 0 dc 0 ac 1
CINJECT inject inp 1

* loads of the top level
Cw_vth vth 0 10f
Cw_osc out 0 15f
Cw_outb outb 0 15f
Cw_vmid vmid 0 10f

.control
set num_threads=1
set wr_singlescale

* upper threshold
op
let tap = v(vth)
let trip = v(inp)
let rest = v(out)
echo "tap_high_v = $&tap"
echo "trip_high_v = $&trip"
echo "rest_high_v = $&rest"
noise v(xcmp.pre1, xcmp.pre2) VINJECT dec 20 10 1G
setplot previous
wrdata decision_high.txt inoise_spectrum
noise v(vth) VINJECT dec 20 10 1G
setplot previous
wrdata tap_high.txt onoise_spectrum

* lower threshold
alterparam state=1
reset
op
let tap = v(vth)
let trip = v(inp)
let rest = v(out)
echo "tap_low_v = $&tap"
echo "trip_low_v = $&trip"
echo "rest_low_v = $&rest"
noise v(xcmp.pre1, xcmp.pre2) VINJECT dec 20 10 1G
setplot previous
wrdata decision_low.txt inoise_spectrum
noise v(vth) VINJECT dec 20 10 1G
setplot previous
wrdata tap_low.txt onoise_spectrum
.endc
.end
