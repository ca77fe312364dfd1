* Sensor and on-chip reference mux, switched on the virtual-ground side
.subckt cap_mux VDD VSS IFORCE INN CSN AOUT REFSEL

* 5 pF reference, four 1.25 pF units, top plates on AOUT
XC1 AOUT REFPLATE sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC2 AOUT REFPLATE sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC3 AOUT REFPLATE sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC4 AOUT REFPLATE sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
* estimated bottom-plate parasitic, 4% of 5 pF
Cp_refplate REFPLATE VSS 200f

* reference selected while REFSEL is high
* passes 0.6 V, 2 kOhm
XF1 IFORCE REFSEL REFPLATE VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.16 ad=0.63 as=0.63 pd=4.9 ps=4.9
* passes 0.6 V, 1 kOhm
XN1 REFPLATE REFSEL INN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.83 ad=1.11 as=1.11 pd=8.24 ps=8.24

* sensor selected while REFSEL is low
* passes 0.6 V, 2 kOhm
XF2 IFORCE REFSELB CSN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.16 ad=0.63 as=0.63 pd=4.9 ps=4.9
* passes 0.6 V, 1 kOhm
XN2 CSN REFSELB INN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.83 ad=1.11 as=1.11 pd=8.24 ps=8.24

* REFSEL inverter
* d 0.81 g 1.62 s 0 b 0, 200 uA
XI1 REFSELB REFSEL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.67 ad=0.19 as=0.19 pd=1.92 ps=1.92
* d 0.81 g 0 s 1.62 b 1.62, 200 uA
XI2 REFSELB REFSEL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.12 ad=0.61 as=0.61 pd=4.82 ps=4.82

* estimated wire loads
Cw_iforce IFORCE VSS 5f
Cw_inn INN VSS 5f
Cw_refselb REFSELB VSS 3f
.ends cap_mux
