* Threshold string with its 0.3 / 0.9 V selector
.subckt threshold_ladder VREF VSS SEL SELB VTH VMID

* string, eight equal units of about 15 kOhm, 10 uA from VREF
XR1 VREF T1 VSS sky130_fd_pr__res_high_po W=1.41 L=64
XR2 T1 HIGH VSS sky130_fd_pr__res_high_po W=1.41 L=64
XR3 HIGH T3 VSS sky130_fd_pr__res_high_po W=1.41 L=64
XR4 T3 VMID VSS sky130_fd_pr__res_high_po W=1.41 L=64
XR5 VMID T5 VSS sky130_fd_pr__res_high_po W=1.41 L=64
XR6 T5 LOW VSS sky130_fd_pr__res_high_po W=1.41 L=64
XR7 LOW T7 VSS sky130_fd_pr__res_high_po W=1.41 L=64
XR8 T7 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=64

* end units of the drawn row, shorted to VSS, so that the outer string units see the same etch
XRDUM1 VSS VSS VSS sky130_fd_pr__res_high_po W=1.41 L=64
XRDUM2 VSS VSS VSS sky130_fd_pr__res_high_po W=1.41 L=64

* midpoint bypass, 2 pF
XC1 VMID VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* tap hold, 1 pF on each threshold tap. The comparator's input pair couples its tail onto VTH
* through Cgs, and without these VTH follows AOUT through the crossing and triples the comparator's
* delay. They sit on the taps, not on VTH, so that a threshold swap moves little charge in the string.
XC2 HIGH VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC3 LOW VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

* 0.3 V gate, on while SEL is high
* passes 0.3 V, 1 kOhm
XS1 LOW SEL VTH VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.27 ad=0.37 as=0.37 pd=3.12 ps=3.12
* passes 0.3 V, width of XS2; the n-well sits on the 0.9 V tap because VTH reaches 0.9 V
XS3 LOW SELB VTH HIGH sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* 0.9 V gate, on while SEL is low
* passes 0.9 V, 5 kOhm, n-well on the tap
XS2 HIGH SEL VTH HIGH sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* passes 0.9 V, width of XS1
XS4 HIGH SELB VTH VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.27 ad=0.37 as=0.37 pd=3.12 ps=3.12
.ends threshold_ladder
