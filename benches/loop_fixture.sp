* Integrator loop around the converter's blocks, open between INN (the mux side) and AMPINN (the
* amplifier's gate) for the deck to close or break. VSTEP in series with the amplifier's INP carries
* the closed-loop step.
.param cfb=5p level=0.6 refsel=0 stepv=0 cpinp=0.5p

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
XMUX vdd vss iforce inn csn aout refsel cap_mux
VREFSEL refsel 0 {refsel*vdd}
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

* sensor as the feedback capacitor, 0.5 pF from each pin
CSENSE csn aout {cfb}
CPINN csn vss 0.5p
CPINP aout vss {cpinp}
