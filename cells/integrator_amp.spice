* Integrator amplifier: two-stage Miller op-amp with a PMOS input pair
.subckt integrator_amp VDD VSS INP INN OUT IB

* bias diode and current sources
* d 0.82 g 0.82 s 1.62 b 1.62, 2 uA
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2.29 ad=0.664 as=0.664 pd=5.16 ps=5.16
* d 1.37 g 0.82 s 1.62 b 1.62, 10 uA
XM5 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=15.73 ad=4.562 as=4.562 pd=32.04 ps=32.04
* d 0.6 g 0.82 s 1.62 b 1.62, 65 uA (68.2 at 0.3 V, 61.8 at 0.9 V), drawn as 8 fingers of 10.68
XM7 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=85.46 ad=24.783 as=24.783 pd=171.5 ps=171.5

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
* d 0.6 g 0.75 s 0 b 0, 65 uA (61 at 0.3 V, 68 at 0.9 V), drawn as 4 fingers of 6.52
XM6 OUT STAGE1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=26.09 ad=7.566 as=7.566 pd=52.76 ps=52.76

* nulling transmission gate, its pfet gate on the replica
* passes 0.75 V, 4 kOhm with the gate at 0.05 V
XMRP STAGE1 VNULL MILLER MILLER sky130_fd_pr__pfet_01v8_lvt L=0.35 W=14.08 ad=4.0832 as=4.0832 pd=28.74 ps=28.74
* passes 0.75 V, 300 kOhm
XMRN STAGE1 VDD MILLER VSS sky130_fd_pr__nfet_01v8 L=4 W=0.59 ad=0.171 as=0.171 pd=1.76 ps=1.76
* Miller capacitor, 0.35 pF: with 65 uA in the second stage it keeps 60 deg with both sensors on AOUT
XCC MILLER OUT sky130_fd_pr__cap_mim_m3_1 W=13 L=13

* Nulling gate replica. XM11 copies the second stage's gate potential at 2 uA and XMD, a diode of
* the nulling pfet's length, hangs its overdrive below it, so XMRP's resistance follows 1/gm6.
* At ss_cold VNULL sits near VSS and XM12 is in triode.
* d 0.75 g 0.82 s 1.62 b 1.62, 4 uA
XM8 REPLICA IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5.06 ad=1.4674 as=1.4674 pd=10.7 ps=10.7
* d 0.75 g 0.75 s 0 b 0, 2 uA
XM11 REPLICA REPLICA VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* d 0.05 g 0.05 s 0.75 b 0.75, 2 uA
XMD VNULL VNULL REPLICA REPLICA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.61 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
* d 0.05 g 0.75 s 0 b 0, 2 uA
XM12 VNULL REPLICA VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18

.ends integrator_amp
