* Bench sources around the converter, whose instance XDUT each deck places
.param csensor=5p csensorb=5p ramp=0 tramp=5u refsel=0 bsel=0 cpin=0.5p

* supplies, ramping from zero over tramp where ramp=1
VDD vdd 0 PWL(0 {vdd*(1-ramp)} {tramp} {vdd})
VSS vss 0 0
VLOAD vload 0 PWL(0 {vdd*(1-ramp)} {tramp} {vdd})

* reference voltage through 200 Ohm
VREFSRC vrefsrc 0 PWL(0 {vref*(1-ramp)} {tramp} {vref})
RREF vrefsrc vref 200

* reference current, shunted by 100 MOhm and 1 pF to VSS
IREFSRC vss iref {iref}
RIREF iref vss 100meg
CIREF iref vss 1p

* sensor, ideal, 0.5 pF from each pin unless cpin is set
CSENSE csn csp {csensor}
CPINN csn vss {cpin}
CPINP csp vss {cpin}

* sensor B, fitted in every bench and floating unless BSEL selects it
CSENSEB csnb csp {csensorb}
CPINNB csnb vss {cpin}

* branch selects, held through 1 kOhm
VREFSEL refselsrc 0 PWL(0 {refsel*vdd*(1-ramp)} {tramp} {refsel*vdd})
RREFSEL refselsrc refsel 1k
VBSEL bselsrc 0 PWL(0 {bsel*vdd*(1-ramp)} {tramp} {bsel*vdd})
RBSEL bselsrc bsel 1k


* OSC load, a kit inverter with the devices of sky130_fd_sc_hd__inv_1
XLOADN oscb osc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88
XLOADP oscb osc vload vload sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Run controls, read back by a deck's control section from an operating point: the time step is
* 0.5 ns divided by step, and trap = 1 selects trapezoidal integration in place of Gear.
.param step=1 trap=0
VSTEP stepflag 0 {step}
VTRAP trapflag 0 {trap}
