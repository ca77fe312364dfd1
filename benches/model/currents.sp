Model block run: charge and discharge currents into the virtual ground, and their noise
.include sources.spice
.options sparse
.param state=1

VDD vdd 0 {vdd}

* reference current with the bench's source impedance
IREFSRC 0 iref dc {iref} ac 1
RIREF iref 0 100meg
CIREF iref 0 1p

XBIAS vdd 0 iref iup idn ib_amp ib_cmp bias_mirror
XSTEER vdd 0 iup idn iforce ch chb steering

* state 1 charges the force node from IUP, state 0 discharges it into IDN
VCH ch 0 {vdd*state}
VCHB chb 0 {vdd*(1-state)}

* force node held at the virtual ground; HSENSE turns its current into a voltage for .noise
VFORCE iforce 0 {vref/2}
HSENSE sense 0 VFORCE 1

* amplifier and comparator bias loads, as in the mirror's own check
XDAMP damp damp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
VAMP damp ib_amp 0
XDCMP dcmp dcmp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
VCMP dcmp ib_cmp 0

* top-level wire loads
Cw_iup iup 0 10f
Cw_idn idn 0 10f
Cw_iforce iforce 0 10f

.control
set num_threads=1
set wr_singlescale

op
let current = i(vforce)
echo "current_up_a = $&current"
noise v(sense) IREFSRC dec 20 10 1G
setplot previous

wrdata noise_up.txt onoise_spectrum

alterparam state=0
reset
op
let current = -i(vforce)
echo "current_down_a = $&current"
noise v(sense) IREFSRC dec 20 10 1G
setplot previous
wrdata noise_down.txt onoise_spectrum
.endc
.end
