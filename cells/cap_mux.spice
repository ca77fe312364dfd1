* Four-branch mux of sensors and on-chip references, switched on the virtual-ground side
.subckt cap_mux VDD VSS IFORCE INN CSN CSNB AOUT REFSEL BSEL

* references, six 1.25 pF units in one array, top plates on AOUT: four for R1 (5 pF), two for R2 (2.5 pF)
XC1 AOUT R1PLATE sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC2 AOUT R1PLATE sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC3 AOUT R1PLATE sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC4 AOUT R1PLATE sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC5 AOUT R2PLATE sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85
XC6 AOUT R2PLATE sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85

* R1 selected while REFSEL is high and BSEL low
* d 0.61 g 1.62 s 0.6 b 0, the 2 uA ramp current either way, 2 kOhm (4 mV)
XF1 IFORCE ON_R1 R1PLATE VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.16 ad=0.63 as=0.63 pd=4.9 ps=4.9
* d 0.61 g 1.62 s 0.6 b 0, no DC current (INN is the amplifier's gate), 1 kOhm
XN1 R1PLATE ON_R1 INN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.83 ad=1.11 as=1.11 pd=8.24 ps=8.24

* sensor A selected while REFSEL and BSEL are low
* d 0.61 g 1.62 s 0.6 b 0, the 2 uA ramp current either way, 2 kOhm (4 mV)
XF2 IFORCE ON_A CSN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.16 ad=0.63 as=0.63 pd=4.9 ps=4.9
* d 0.61 g 1.62 s 0.6 b 0, no DC current (INN is the amplifier's gate), 1 kOhm
XN2 CSN ON_A INN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.83 ad=1.11 as=1.11 pd=8.24 ps=8.24

* sensor B selected while REFSEL is low and BSEL high
* d 0.61 g 1.62 s 0.6 b 0, the 2 uA ramp current either way, 2 kOhm (4 mV)
XF3 IFORCE ON_B CSNB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.16 ad=0.63 as=0.63 pd=4.9 ps=4.9
* d 0.61 g 1.62 s 0.6 b 0, no DC current (INN is the amplifier's gate), 1 kOhm
XN3 CSNB ON_B INN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.83 ad=1.11 as=1.11 pd=8.24 ps=8.24

* R2 selected while REFSEL and BSEL are high
* d 0.61 g 1.62 s 0.6 b 0, the 2 uA ramp current either way, 2 kOhm (4 mV)
XF4 IFORCE ON_R2 R2PLATE VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.16 ad=0.63 as=0.63 pd=4.9 ps=4.9
* d 0.61 g 1.62 s 0.6 b 0, no DC current (INN is the amplifier's gate), 1 kOhm
XN4 R2PLATE ON_R2 INN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.83 ad=1.11 as=1.11 pd=8.24 ps=8.24

* select inverters
* d 0.81 g 1.62 s 0 b 0, 200 uA
XIRN REFSELB REFSEL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.67 ad=0.19 as=0.19 pd=1.92 ps=1.92
* d 0.81 g 0 s 1.62 b 1.62, 200 uA
XIRP REFSELB REFSEL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.12 ad=0.61 as=0.61 pd=4.82 ps=4.82
* d 0.81 g 1.62 s 0 b 0, 200 uA
XIBN BSELB BSEL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.67 ad=0.19 as=0.19 pd=1.92 ps=1.92
* d 0.81 g 0 s 1.62 b 1.62, 200 uA
XIBP BSELB BSEL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.12 ad=0.61 as=0.61 pd=4.82 ps=4.82

* branch decoder, one NOR gate a branch
* ON_A = not (REFSEL or BSEL)
* d 0.81 g 1.62 s 0 b 0, 200 uA alone
XGAN1 ON_A REFSEL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.67 ad=0.19 as=0.19 pd=1.92 ps=1.92
* d 0.81 g 1.62 s 0 b 0, 200 uA alone
XGAN2 ON_A BSEL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.67 ad=0.19 as=0.19 pd=1.92 ps=1.92
* d 1.215 g 0 s 1.62 b 1.62, 200 uA
XGAP1 STACK_A REFSEL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.02 ad=0.88 as=0.88 pd=6.62 ps=6.62
* d 0.81 g 0 s 1.215 b 1.62, 200 uA
XGAP2 ON_A BSEL STACK_A VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.1 ad=1.77 as=1.77 pd=12.78 ps=12.78
* ON_B = not (REFSEL or BSELB)
* d 0.81 g 1.62 s 0 b 0, 200 uA alone
XGBN1 ON_B REFSEL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.67 ad=0.19 as=0.19 pd=1.92 ps=1.92
* d 0.81 g 1.62 s 0 b 0, 200 uA alone
XGBN2 ON_B BSELB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.67 ad=0.19 as=0.19 pd=1.92 ps=1.92
* d 1.215 g 0 s 1.62 b 1.62, 200 uA
XGBP1 STACK_B REFSEL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.02 ad=0.88 as=0.88 pd=6.62 ps=6.62
* d 0.81 g 0 s 1.215 b 1.62, 200 uA
XGBP2 ON_B BSELB STACK_B VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.1 ad=1.77 as=1.77 pd=12.78 ps=12.78
* ON_R1 = not (REFSELB or BSEL)
* d 0.81 g 1.62 s 0 b 0, 200 uA alone
XGR1N1 ON_R1 REFSELB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.67 ad=0.19 as=0.19 pd=1.92 ps=1.92
* d 0.81 g 1.62 s 0 b 0, 200 uA alone
XGR1N2 ON_R1 BSEL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.67 ad=0.19 as=0.19 pd=1.92 ps=1.92
* d 1.215 g 0 s 1.62 b 1.62, 200 uA
XGR1P1 STACK_R1 REFSELB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.02 ad=0.88 as=0.88 pd=6.62 ps=6.62
* d 0.81 g 0 s 1.215 b 1.62, 200 uA
XGR1P2 ON_R1 BSEL STACK_R1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.1 ad=1.77 as=1.77 pd=12.78 ps=12.78
* ON_R2 = not (REFSELB or BSELB)
* d 0.81 g 1.62 s 0 b 0, 200 uA alone
XGR2N1 ON_R2 REFSELB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.67 ad=0.19 as=0.19 pd=1.92 ps=1.92
* d 0.81 g 1.62 s 0 b 0, 200 uA alone
XGR2N2 ON_R2 BSELB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.67 ad=0.19 as=0.19 pd=1.92 ps=1.92
* d 1.215 g 0 s 1.62 b 1.62, 200 uA
XGR2P1 STACK_R2 REFSELB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.02 ad=0.88 as=0.88 pd=6.62 ps=6.62
* d 0.81 g 0 s 1.215 b 1.62, 200 uA
XGR2P2 ON_R2 BSELB STACK_R2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.1 ad=1.77 as=1.77 pd=12.78 ps=12.78
.ends cap_mux
