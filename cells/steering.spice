* Charge and discharge steering into the integrator's force node
.subckt steering VDD VSS IUP IDN IFORCE CH CHB

* source current into the plate while CH is high
* passes 0.6 V, 5 kOhm
XS1 IUP CH IFORCE VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 ad=0.32 as=0.32 pd=2.78 ps=2.78
* passes 0.6 V, 5 kOhm
XS2 IUP CHB DUMPUP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 ad=0.32 as=0.32 pd=2.78 ps=2.78
* d 0.6 g 0.6 s 0 b 0, 2 uA
XD1 DUMPUP DUMPUP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=33.07 ad=9.59 as=9.59 pd=66.72 ps=66.72

* sink current out of the plate while CH is low
* passes 0.6 V, 5 kOhm
XS3 IFORCE CHB IDN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 ad=0.32 as=0.32 pd=2.78 ps=2.78
* passes 0.65 V, 5 kOhm
XS4 DUMPDN CH IDN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.66 ad=0.48 as=0.48 pd=3.9 ps=3.9
* d 0.65 g 0.65 s 1.62 b 1.62, 2 uA
XD2 DUMPDN DUMPDN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2.52 ad=0.73 as=0.73 pd=5.62 ps=5.62

.ends steering
