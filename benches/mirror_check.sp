Bias mirror with each output at its real load
.include ../cells/bias_mirror.spice

* Supply and reference current, ramped together from zero for the start-up run
Vdd vdd 0 dc {vdd} pwl(0 0 5u {vdd})
Iref 0 iref dc {iref} pwl(0 0 5u {iref})
Rref iref 0 100meg
Cref iref 0 1p

XDUT vdd 0 iref iup idn ib_amp ib_cmp bias_mirror

* IUP into the virtual ground through a steering switch
XSWUP iup vdd swup 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rup swup vgup 1k
Vup vgup 0 0.6

* IDN out of the virtual ground through a steering switch
XSWDN swdn vdd idn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rdn vgdn swdn 1k
Vdn vgdn 0 0.6

* Amplifier and comparator bias diodes
XDAMP damp damp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vamp damp ib_amp 0
XDCMP dcmp dcmp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vcmp dcmp ib_cmp 0

.control
set num_threads=1

* Tight tolerances for the small current change of the output-resistance steps
option reltol=1e-6 abstol=1e-15 vntol=1e-9

* Operating point with both loads at 0.6 V
op
let iup_ua = i(vup) * 1e6
let idn_ua = -i(vdn) * 1e6
let ib_amp_ua = i(vamp) * 1e6
let ib_cmp_ua = i(vcmp) * 1e6
let idd_ua = -i(vdd) * 1e6
let v_iup_v = v(iup)
let v_idn_v = v(idn)
let vds_xmnc1_v = abs(v(iref) - v(xdut.nsrc1))
let vds_xmnc2_v = abs(v(idn) - v(xdut.nsrc2))
let vds_xmnc3_v = abs(v(xdut.pdiode) - v(xdut.nsrc3))
let vds_xmnc4_v = abs(v(ib_amp) - v(xdut.nsrc4))
let vds_xmnc5_v = abs(v(ib_cmp) - v(xdut.nsrc5))
let vds_xmpc1_v = abs(v(xdut.psrc1) - v(xdut.pdiode))
let vds_xmpc2_v = abs(v(xdut.psrc2) - v(iup))
let vds_xmn2_v = abs(v(xdut.nsrc2))
let vds_xmp2_v = abs(v(vdd) - v(xdut.psrc2))
let v_iref_v = v(iref)
let v_ncas_v = v(xdut.ncas)
let v_pdiode_v = v(xdut.pdiode)
let v_pcas_v = v(xdut.pcas)
let output_error_pct = 50 * max(abs(iup_ua - 2), max(abs(idn_ua - 2), max(abs(ib_amp_ua - 2), abs(ib_cmp_ua - 2))))
echo "output_error_pct = $&output_error_pct"
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "ib_amp_ua = $&ib_amp_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "idd_ua = $&idd_ua"
echo "v_iup_v = $&v_iup_v"
echo "v_idn_v = $&v_idn_v"
echo "vds_xmnc1_v = $&vds_xmnc1_v"
echo "vds_xmnc2_v = $&vds_xmnc2_v"
echo "vds_xmnc3_v = $&vds_xmnc3_v"
echo "vds_xmnc4_v = $&vds_xmnc4_v"
echo "vds_xmnc5_v = $&vds_xmnc5_v"
echo "vds_xmpc1_v = $&vds_xmpc1_v"
echo "vds_xmpc2_v = $&vds_xmpc2_v"
echo "vds_xmn2_v = $&vds_xmn2_v"
echo "vds_xmp2_v = $&vds_xmp2_v"
echo "v_iref_v = $&v_iref_v"
echo "v_ncas_v = $&v_ncas_v"
echo "v_pdiode_v = $&v_pdiode_v"
echo "v_pcas_v = $&v_pcas_v"

* Output resistance from a 0.2 V step of each load source
alter vup dc 0.5
alter vdn dc 0.5
op
let iup_low = i(vup)
let idn_low = -i(vdn)
alter vup dc 0.7
alter vdn dc 0.7
op
let rout_up_mohm = 0.2 / abs(op2.iup_low - i(vup)) / 1e6
let rout_dn_mohm = 0.2 / abs(-i(vdn) - op2.idn_low) / 1e6
echo "rout_up_mohm = $&rout_up_mohm"
echo "rout_dn_mohm = $&rout_dn_mohm"
alter vup dc 0.6
alter vdn dc 0.6

* Start-up from zero supply and zero reference current. The currents are averaged over
* the last 5 us because trapezoidal integration leaves a point-to-point ripple on them.
option reltol=1e-3 abstol=1e-12 vntol=1e-6
tran 50n 40u
let last = length(time) - 1
if time[last] < 39.99e-6
  echo "ERROR: start-up transient ended early"
end
let iup_wave = i(vup)
let idn_wave = -i(vdn)
meas tran iup_start_a avg iup_wave from=35u to=40u
meas tran idn_start_a avg idn_wave from=35u to=40u
let startup_iup_ua = iup_start_a * 1e6
let startup_idn_ua = idn_start_a * 1e6
echo "startup_iup_ua = $&startup_iup_ua"
echo "startup_idn_ua = $&startup_idn_ua"
.endc

.end
