Branch mux: each branch's feedback capacitance from AOUT into INN, the other plates floating
.include ../cells/cap_mux.spice

.param refsel=0 bsel=0
Vdd vdd 0 {vdd}

* INN held at the virtual ground's 0.6 V and AOUT driven from the same 0.6 V, as in operation.
* IFORCE has only the mux on it, like the steering's high-impedance output.
Vinn inn 0 0.6
Vaout aout 0 0.6 ac 1

* branch selects through 1 kOhm
Vrefsel refselsrc 0 {refsel*vdd}
Rrefsel refselsrc refsel 1k
Vbsel bselsrc 0 {bsel*vdd}
Rbsel bselsrc bsel 1k

* identical ideal sensors with 0.5 pF pins, each floating while unselected
Csense csn aout 5p
Cpinn csn 0 0.5p
Csenseb csnb aout 5p
Cpinnb csnb 0 0.5p

XDUT vdd 0 iforce inn csn csnb aout refsel bsel cap_mux

.control
set num_threads=1

* Each branch in turn at 10 kHz, where the switches' resistance is negligible against the plates'
* reactance and the off switches' leakage against that of the floating plates. The capacitance is
* the imaginary part of the current into INN over omega.
alterparam refsel=0
alterparam bsel=0
reset
ac lin 1 10e3 10e3
let c_a = abs(imag(i(vinn)))/(2*pi*10e3)
set sensor_a = $curplot

alterparam bsel=1
reset
ac lin 1 10e3 10e3
let c_b = abs(imag(i(vinn)))/(2*pi*10e3)
set sensor_b = $curplot

alterparam refsel=1
alterparam bsel=0
reset
ac lin 1 10e3 10e3
let c_r1 = abs(imag(i(vinn)))/(2*pi*10e3)
set reference_1 = $curplot

alterparam bsel=1
reset
ac lin 1 10e3 10e3
let c_r2 = abs(imag(i(vinn)))/(2*pi*10e3)

let c_a = {$sensor_a}.c_a
let c_b = {$sensor_b}.c_b
let c_r1 = {$reference_1}.c_r1
let c_r1_pf = 1e12*c_r1
let c_r2_pf = 1e12*c_r2
let ratio = c_r1/c_r2
let ratio_error = 100*abs(ratio/2 - 1)
let onchip_a = 1e15*(c_a - 5e-12)
let onchip_b = 1e15*(c_b - 5e-12)
let difference = abs(onchip_a - onchip_b)
echo "c_r1_pf = $&c_r1_pf"
echo "c_r2_pf = $&c_r2_pf"
echo "ratio_r1_r2 = $&ratio"
echo "ratio_error_pct = $&ratio_error"
echo "onchip_a_ff = $&onchip_a"
echo "onchip_b_ff = $&onchip_b"
echo "sensor_difference_ff = $&difference"
.endc
.end
