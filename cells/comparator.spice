* Comparator: resistor-loaded PMOS preamplifier, gain stage, push-pull stage, decision stage and output inverters
.subckt comparator VDD VSS INP INN IB OUT OUTB

* bias diode and tails
* d 0.86 g 0.86 s 1.62 b 1.62, 2 uA
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=12.8 ad=3.712 as=3.712 pd=26.18 ps=26.18
* d 0.92 g 0.86 s 1.62 b 1.62, 24 uA (19.5 uA with 0.1 V left at the 0.9 V threshold)
XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=151.08 ad=43.8132 as=43.8132 pd=302.74 ps=302.74
* d 1.12 g 0.86 s 1.62 b 1.62, 14 uA
XMT2 TAIL2 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=90.31 ad=26.1899 as=26.1899 pd=181.2 ps=181.2

* input pair, n-well on the tail
* d 0.3 g 0.3 s 0.92 b 0.92, 12 uA (19.3 uA at g 0.9 s 1.52)
XM1 PRE1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.4 W=24.29 ad=7.0441 as=7.0441 pd=49.16 ps=49.16
* d 0.3 g 0.3 s 0.92 b 0.92, 12 uA
XM2 PRE2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.4 W=24.29 ad=7.0441 as=7.0441 pd=49.16 ps=49.16

* preamplifier loads
* 12 uA, 0.3 V at ss, -40 C (25 kOhm there, 22.9 kOhm typical)
XR1 PRE1 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=22.5
* 12 uA, 0.3 V at ss, -40 C
XR2 PRE2 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=22.5

* gain stage, n-well on VDD
* d 0.75 g 0.3 s 1.12 b 1.62, 7 uA
XM3 GAIN1 PRE1 TAIL2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=9.52 ad=2.7608 as=2.7608 pd=19.62 ps=19.62
* d 0.75 g 0.3 s 1.12 b 1.62, 7 uA
XM4 GAIN2 PRE2 TAIL2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=9.52 ad=2.7608 as=2.7608 pd=19.62 ps=19.62

* Diode loads with cross-coupled devices at 0.6 of their current. The loop gain of the
* cross pair is 0.36, well short of 1, so the stage has gain and no hysteresis.
* d 0.75 g 0.75 s 0 b 0, 4.38 uA
XM5 GAIN1 GAIN1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98
* d 0.75 g 0.75 s 0 b 0, 4.38 uA
XM6 GAIN2 GAIN2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98
* d 0.75 g 0.75 s 0 b 0, 2.62 uA
XM7 GAIN1 GAIN2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=1.45 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
* d 0.75 g 0.75 s 0 b 0, 2.62 uA
XM8 GAIN2 GAIN1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=1.45 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* push-pull stage
* d 0.8 g 0.75 s 0 b 0, 8 uA
XM9 MIRROR GAIN1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=3.56 ad=1.0324 as=1.0324 pd=7.7 ps=7.7
* d 0.8 g 0.8 s 1.62 b 1.62, 8 uA
XM10 MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.93 ad=0.2697 as=0.2697 pd=2.44 ps=2.44
* d 0.8 g 0.8 s 1.62 b 1.62, 8 uA
XM11 PUSHPULL MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.93 ad=0.2697 as=0.2697 pd=2.44 ps=2.44
* d 0.8 g 0.75 s 0 b 0, 8 uA
XM12 PUSHPULL GAIN2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=3.56 ad=1.0324 as=1.0324 pd=7.7 ps=7.7

* Decision stage. XM13 is a copy of the mirror diode XM10 and the four sinks XM14A to XM14D
* carry its current, so DECIDE switches where PUSHPULL crosses the diode voltage, the
* balance point of the push-pull stage. We use this in place of a plain inverter, whose
* threshold sits up to 0.3 V away from that point at the corners (several mV at the input).
* d 0.8 g 0.86 s 1.62 b 1.62, 2 uA
XMB2 LIMIT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=12.72 ad=3.6888 as=3.6888 pd=26.02 ps=26.02
* d 0.8 g 0.8 s 0 b 0, 2 uA
XMB3 LIMIT LIMIT VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.59 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
* d 0.81 g 0.8 s 1.62 b 1.62, 8 uA
XM13 DECIDE PUSHPULL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.93 ad=0.2697 as=0.2697 pd=2.44 ps=2.44
* d 0.81 g 0.8 s 0 b 0, 2 uA
XM14A DECIDE LIMIT VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.59 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
* d 0.81 g 0.8 s 0 b 0, 2 uA
XM14B DECIDE LIMIT VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.59 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
* d 0.81 g 0.8 s 0 b 0, 2 uA
XM14C DECIDE LIMIT VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.59 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
* d 0.81 g 0.8 s 0 b 0, 2 uA
XM14D DECIDE LIMIT VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.59 ad=0.1711 as=0.1711 pd=1.76 ps=1.76

* output inverters
* OUTB is taken one stage ahead of OUT. Its edge then reaches the threshold selector first, and the
* gate charge it couples onto VTH pushes the threshold away from AOUT at both crossings.
* passes 0 V, 3.2 kOhm
XM15 DECIDEB DECIDE VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.46 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
* passes 1.62 V, 4.8 kOhm
XM16 DECIDEB DECIDE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.07 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
* passes 0 V, 1.5 kOhm
XM17 OUTB DECIDEB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* passes 1.62 V, 3 kOhm
XM18 OUTB DECIDEB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.63 ad=0.4727 as=0.4727 pd=3.84 ps=3.84
* passes 0 V, 1.5 kOhm
XM19 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* passes 1.62 V, 3 kOhm
XM20 OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.63 ad=0.4727 as=0.4727 pd=3.84 ps=3.84

.ends comparator
