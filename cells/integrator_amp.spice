* Integrator amplifier: two-stage Miller op-amp with a PMOS input pair
.subckt integrator_amp VDD VSS INP INN OUT IB

* bias diode and current sources
* d 0.82 g 0.82 s 1.62 b 1.62, 2 uA
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2.29 ad=0.664 as=0.664 pd=5.16 ps=5.16
* d 1.37 g 0.82 s 1.62 b 1.62, 10 uA
XM5 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=15.73 ad=4.562 as=4.562 pd=32.04 ps=32.04
* d 0.6 g 0.82 s 1.62 b 1.62, 50 uA (52.4 at 0.3 V, 47.5 at 0.9 V)
XM7 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=65.8 ad=19.082 as=19.082 pd=132.18 ps=132.18

* input pair, n-well on the tail
* d 0.75 g 0.6 s 1.37 b 1.37, 5 uA
XM1 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1.5 W=18.34 ad=5.319 as=5.319 pd=37.26 ps=37.26
* d 0.75 g 0.6 s 1.37 b 1.37, 5 uA
XM2 STAGE1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1.5 W=18.34 ad=5.319 as=5.319 pd=37.26 ps=37.26

* mirror load
* d 0.75 g 0.75 s 0 b 0, 5 uA
XM3 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2.63 ad=0.763 as=0.763 pd=5.84 ps=5.84
* d 0.75 g 0.75 s 0 b 0, 5 uA
XM4 STAGE1 MIRROR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2.63 ad=0.763 as=0.763 pd=5.84 ps=5.84

* second stage
* d 0.6 g 0.75 s 0 b 0, 50 uA (46.9 at 0.3 V, 52.3 at 0.9 V)
XM6 OUT STAGE1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20.14 ad=5.841 as=5.841 pd=40.86 ps=40.86

* nulling transmission gate and Miller capacitor
* passes 0.75 V, 17 kOhm
XMRP STAGE1 VSS MILLER MILLER sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.13 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
* passes 0.75 V, 300 kOhm
XMRN STAGE1 VDD MILLER VSS sky130_fd_pr__nfet_01v8 L=4 W=0.59 ad=0.171 as=0.171 pd=1.76 ps=1.76
XCC MILLER OUT sky130_fd_pr__cap_mim_m3_1 W=12.5 L=12.5
* estimated plate parasitic, 4% of 0.32 pF
Cp_cc OUT VSS 13f

* estimated wire loads
Cw_ib IB VSS 3f
Cw_tail TAIL VSS 3f
Cw_mirror MIRROR VSS 2f
Cw_stage1 STAGE1 VSS 3f
Cw_miller MILLER VSS 2f
.ends integrator_amp
