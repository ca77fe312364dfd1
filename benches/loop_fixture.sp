* Integrator loop around the converter's blocks, open between INN (the mux side) and AMPINN (the
* amplifier's gate) for the deck to close or break. VSTEP in series with the amplifier's INP carries
* the closed-loop step.
.param cfb=5p level=0.6 stepv=0 cpinp=0.5p cpinnb=0.5p branch=0 floating=10p

* branch: 0 sensor A, 1 sensor B, 2 R1, 3 R2. The selected sensor is cfb and an unselected one
* floats at the largest sensor, which loads AOUT most.
.param refsel={branch >= 2} bsel={branch == 1 || branch == 3}
.param selected={cfb}
.param csensora={branch == 0 ? selected : floating} csensorb={branch == 1 ? selected : floating}

* bench sources as in the converter's fixture
VDD vdd 0 {vdd}
VSS vss 0 0
VREFSRC vrefsrc 0 {vref}
RREF vrefsrc vref 200
IREFSRC vss iref {iref}
RIREF iref vss 100meg
CIREF iref vss 1p

* the converter's blocks, with the switch gates on bench sources in the state that goes with the level:
* OUT high after the upper crossing (0.6 and 0.9 V), low after the lower one (0.3 V)
XBIAS vdd vss iref iup idn ibamp ibcmp bias_mirror
XAMP vdd vss ampinp ampinn aout ibamp integrator_amp
VSTEP ampinp vmid dc 0 pulse(0 {stepv} 1u 1n 1n 10u 20u)
XCMP vdd vss aout vth ibcmp cmpout cmpoutb comparator
XLADDER vref vss ch chb vth vmid threshold_ladder
XSTEER vdd vss iup idn iforce ch chb steering
XMUX vdd vss iforce inn csn csnb aout refsel bsel cap_mux
VREFSEL refsel 0 {refsel*vdd}
VBSEL bsel 0 {bsel*vdd}
VCH chsrc 0 {level > 0.45 ? vdd : 0}
RCH chsrc ch 1k
VCHB chbsrc 0 {level > 0.45 ? 0 : vdd}
RCHB chbsrc chb 1k
Ccmpout cmpout vss 30f
Ccmpoutb cmpoutb vss 30f

* the top level's estimated wire loads
Cw_aout aout vss 20f
Cw_inn inn vss 10f
Cw_iforce iforce vss 10f
Cw_vth vth vss 10f
Cw_vmid vmid vss 10f

* the two sensors, 0.5 pF from each pin unless swept
CSENSE csn aout {csensora}
CPINN csn vss 0.5p
CSENSEB csnb aout {csensorb}
CPINNB csnb vss {cpinnb}
CPINP aout vss {cpinp}
