Model block run: amplifier gain and unity-gain frequency, output noise
.include sources.spice
.options sparse
.param capacitance=5p lreturn=1G coupling_amp=1

VDD vdd 0 {vdd}
VREFSRC vrefsrc 0 dc {vref} ac 1
RREF vrefsrc vref 200

* VMID from the ladder, upper threshold selected
XLADDER vref 0 0 vdd vth vmid threshold_ladder

IIBAMP ibamp 0 {iref}
RIBAMP ibamp 0 100meg
CIBAMP ibamp 0 1p
XAMP vdd 0 vmid ampinn aout ibamp integrator_amp

* sensor with the fixture's pin loads, selected by the mux, charged by the steering
CSENSE aout csn {capacitance}
CPINN csn 0 0.5p
CPINP aout 0 0.5p

* sensor B fitted and floating, as in the fixture
CSENSEB aout csnb 5p
CPINNB csnb 0 0.5p
XMUX vdd 0 iforce inn csn csnb aout 0 0 cap_mux
IUPSRC vdd iup 2u
IDNSRC idn 0 2u
XSTEER vdd 0 iup idn iforce vdd 0 steering

* comparator on AOUT
IIBCMP ibcmp 0 {iref}
RIBCMP ibcmp 0 100meg
CIBCMP ibcmp 0 1p
XCMP vdd 0 aout vth ibcmp osc outb comparator

* LRETURN joins the virtual ground to the amplifier's input at DC (and at AC in the noise run), and
* LHOLD with VHOLD makes the amplifier a follower at DC alone. LHOLD is large enough that its
* resonance with the sensor lies below the lowest frequency of the runs.
LRETURN inn ampinn {lreturn}
LHOLD aout hold 1e15
VHOLD hold ampinn 0
VINJECT inject 0 dc 0 ac 1
CINJAMP inject ampinn {coupling_amp}

* top-level wire loads
Cw_aout aout 0 20f
Cw_inn inn 0 10f
Cw_iforce iforce 0 10f
Cw_vth vth 0 10f
Cw_vmid vmid 0 10f
Cw_osc osc 0 15f
Cw_outb outb 0 15f

.control
set num_threads=1
set wr_singlescale

* Open-loop gain from the amplifier's differential input to AOUT, with every load in place. The
* injection at INN reaches VMID through the pair's tail and the ladder's impedance, so the gain is
* taken against INN - VMID, as the amplifier sees it in the loop, where INN hardly moves.
ac dec 20 10 1G
let gain = abs(v(aout)/(v(ampinn) - v(vmid)))
meas ac gain_dc find gain at=10
meas ac gain_1meg find gain at=1e6
let unity = 2 * pi * 1e6 * gain_1meg
echo "gain = $&gain_dc"
echo "unity_gain_rad = $&unity"

* closed loop: noise at AOUT
alterparam coupling_amp=1e-21
alterparam lreturn=1p
reset
noise v(aout) VREFSRC dec 20 10 1G
setplot previous
wrdata aout_noise.txt onoise_spectrum
.endc
.end
