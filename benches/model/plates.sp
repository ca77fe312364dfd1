Model block run: capacitance on the virtual ground and feedback capacitance of each mux branch
.include sources.spice
.options sparse
.param refsel=0 bsel=0 pin=0.5p follow=1

VDD vdd 0 {vdd}
VREFSRC vrefsrc 0 {vref}
RREF vrefsrc vref 200
XLADDER vref 0 0 vdd vth vmid threshold_ladder

IIBAMP ibamp 0 {iref}
RIBAMP ibamp 0 100meg
CIBAMP ibamp 0 1p
XAMP vdd 0 vmid ampinn aout ibamp integrator_amp

* both sensors fitted with the fixture's pin loads, the branch chosen by the selects
CSENSE aout csn 5p
CPINN csn 0 {pin}
CSENSEB aout csnb 5p
CPINNB csnb 0 {pin}
CPINP aout 0 0.5p
VREFSEL refsel 0 {vdd*refsel}
VBSEL bsel 0 {vdd*bsel}
XMUX vdd 0 iforce inn csn csnb aout refsel bsel cap_mux
IUPSRC vdd iup 2u
IDNSRC idn 0 2u
XSTEER vdd 0 iup idn iforce vdd 0 steering

* The amplifier is a follower at DC through LRETURN and LHOLD, as in the amplifier run. VINJECT
* drives INN and the amplifier's input together. VBOOT drives AOUT with the same signal while
* follow is 1, so that a capacitor from INN to AOUT carries no current and the susceptance is the
* capacitance to ground alone; with follow at 0 AOUT is held at AC ground and the branch's feedback
* capacitance adds to it. The coupling capacitors are 1 mF, because at 1 F the solver's rounding
* moves the result by about 0.4 fF.
LRETURN inn ampinn 1G
LHOLD aout hold 1e15
VHOLD hold ampinn 0
VINJECT inject 0 dc 0 ac 1
CINJAMP inject ampinn 1m
CINJINN inject inn 1m
VBOOT boot 0 dc 0 ac {follow}
CBOOT boot aout 1m

* top-level wire loads
Cw_aout aout 0 20f
Cw_inn inn 0 10f
Cw_iforce iforce 0 10f
Cw_vth vth 0 10f
Cw_vmid vmid 0 10f

.control
set num_threads=1
set numdgt=10

* Branches in the order of the stability bench: 0 sensor A, 1 sensor B, 2 R1, 3 R2. The feedback
* capacitance is taken at 100 kHz, where the 1 kOhm sense switch in series shortens a 5 pF branch
* by about 1e-5. Cp is taken at 1 MHz for the loop, as in the amplifier run: the amplifier's input
* adds about 0.05 pF between 100 kHz and 1 MHz, and above a few MHz the sense switch starts to hide
* the plate.
foreach branch 0 1 2 3
  let refsel_level = floor($branch / 2)
  let bsel_level = $branch - 2 * refsel_level
  alterparam refsel = $&refsel_level
  alterparam bsel = $&bsel_level
  alterparam follow = 0
  reset
  ac dec 1 100k 1meg
  let total = imag(-i(vinject) / v(inn)) / (2 * pi * real(frequency))
  set grounded = $curplot
  alterparam follow = 1
  reset
  ac dec 1 100k 1meg
  let ground = imag(-i(vinject) / v(inn)) / (2 * pi * real(frequency))
  let feedback_pf_$branch = ({$grounded}.total[0] - ground[0]) * 1e12
  let ground_pf_$branch = ground[1] * 1e12
  print feedback_pf_$branch ground_pf_$branch
end

* sensor pins at 2 pF
alterparam pin = 2p
alterparam follow = 1
foreach branch 0 1
  alterparam refsel = 0
  alterparam bsel = $branch
  reset
  ac dec 1 100k 1meg
  let ground = imag(-i(vinject) / v(inn)) / (2 * pi * real(frequency))
  let ground_2pf_pins_pf_$branch = ground[1] * 1e12
  print ground_2pf_pins_pf_$branch
end
.endc
.end
