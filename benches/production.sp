Production test: the converter on its on-chip reference, with the test logic in d_cosim
.include sources.spice
.include top.spice
.include window.spice
XDUT vdd vss vref iref csn csnb csp refsel bsel osc capfreq

* the on-chip reference selected, a 10 pF sensor fitted, supplies ramping from zero
.param csensor=10p ramp=1 refsel=1

* bench clock, 10 MHz with 1 ns edges, through 50 Ohm into the logic's pin
VCLK clksrc 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
RCLK clksrc clk 50
CCLK clk 0 1p

* reset released before the end of the supply ramp, start raised at its end; both through 1 kOhm
VRST rstsrc 0 pwl(0 0 {tramp-1u} 0 {tramp-1u+1n} {vdd})
RRST rstsrc rst 1k
VSTART startsrc 0 pwl(0 0 {tramp} 0 {tramp+1n} {vdd})
RSTART startsrc start 1k

* Bridges at half the supply, with one threshold, because a bridge's unknown state between two
* thresholds reaches the logic as an extra edge. XSPICE bridges and d_cosim default to 1 ns of
* delay, so each is set.
ABRIDGE [clk rst start osc
+ wl17 wl16 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ wh17 wh16 wh15 wh14 wh13 wh12 wh11 wh10 wh9 wh8 wh7 wh6 wh5 wh4 wh3 wh2 wh1 wh0]
+ [dclk drst dstart dosc
+ dwl17 dwl16 dwl15 dwl14 dwl13 dwl12 dwl11 dwl10 dwl9 dwl8 dwl7 dwl6 dwl5 dwl4 dwl3 dwl2 dwl1 dwl0
+ dwh17 dwh16 dwh15 dwh14 dwh13 dwh12 dwh11 dwh10 dwh9 dwh8 dwh7 dwh6 dwh5 dwh4 dwh3 dwh2 dwh1 dwh0] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

ALOGIC [dclk drst dstart dosc
+ dwl17 dwl16 dwl15 dwl14 dwl13 dwl12 dwl11 dwl10 dwl9 dwl8 dwl7 dwl6 dwl5 dwl4 dwl3 dwl2 dwl1 dwl0
+ dwh17 dwh16 dwh15 dwh14 dwh13 dwh12 dwh11 dwh10 dwh9 dwh8 dwh7 dwh6 dwh5 dwh4 dwh3 dwh2 dwh1 dwh0]
+ [dc17 dc16 dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone dpass dgate] test_logic
.model test_logic d_cosim simulation="ivlng" sim_args=["capfreq_test_cosim.vvp"] delay=10p

ADAC [dc17 dc16 dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone dpass dgate]
+ [c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done pass gate] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.control
set num_threads=1
set wr_singlescale
save v(osc) v(done) v(pass) v(gate)
+ v(c17) v(c16) v(c15) v(c14) v(c13) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 0.5n 100u
wrdata production.txt v(osc) v(done) v(pass) v(gate)
+ v(c17) v(c16) v(c15) v(c14) v(c13) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
