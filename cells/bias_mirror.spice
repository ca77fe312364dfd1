* Wide-swing cascode mirror for the integrator currents and the amplifier and comparator biases
.subckt bias_mirror VDD VSS IREF IUP IDN IB_AMP IB_CMP

* Preset potentials at 1.62 V, ss, -40 C (V)
*   IREF 0.73        NMOS diode gate
*   NCAS 1.00        NMOS cascode gate
*   PDIODE 0.79      PMOS diode gate
*   PCAS 0.60        PMOS cascode gate
*   NSRC1-5, NREP 0.27   NMOS cascode sources and their replica
*   NMID1-6 0.035    middle of each composite NMOS unit
*   PSRC1-2, PREP 1.42   PMOS cascode sources and their replica

* Every NMOS mirror unit is a composite of two devices in series. XMN1 to XMN3, which set IUP
* and IDN, are two L = 15 um devices each, since the models stop at L = 20 um and single units'
* mismatch set most of the period sigma. The bias units XMN4 to XMN6 are two L = 11.5 um devices.

* The layout draws every device as two parallel halves in a common-centroid array. L = 11.5 um is
* the shortest half-micron step at which the narrower half of a bias unit (7.07 um) stays inside
* the kit's 7 um width bin, where it tracks XMN1 over the corners. Below the bin edge IB_AMP and
* IB_CMP came out up to 1.9% low. A longer unit would only add gate capacitance that the bench
* current has to charge on IREF at power-up.

* Reference branch
* d 0.27 g 0.73 s 0.035 b 0, 2 uA
XMN1A NSRC1 IREF NMID1 VSS sky130_fd_pr__nfet_01v8 L=15 W=18.2 ad=5.278 as=5.278 pd=36.98 ps=36.98
* d 0.035 g 0.73 s 0 b 0, 2 uA
XMN1B NMID1 IREF VSS VSS sky130_fd_pr__nfet_01v8 L=15 W=20.39 ad=5.9131 as=5.9131 pd=41.36 ps=41.36
* d 0.73 g 1.00 s 0.27 b 0, 2 uA
XMNC1 IREF NCAS NSRC1 VSS sky130_fd_pr__nfet_01v8 L=4 W=8.55 ad=2.4795 as=2.4795 pd=17.68 ps=17.68

* IDN sink
* d 0.27 g 0.73 s 0.035 b 0, 2 uA
XMN2A NSRC2 IREF NMID2 VSS sky130_fd_pr__nfet_01v8 L=15 W=18.2 ad=5.278 as=5.278 pd=36.98 ps=36.98
* d 0.035 g 0.73 s 0 b 0, 2 uA
XMN2B NMID2 IREF VSS VSS sky130_fd_pr__nfet_01v8 L=15 W=20.39 ad=5.9131 as=5.9131 pd=41.36 ps=41.36
* d 0.59 g 1.00 s 0.27 b 0, 2 uA
XMNC2 IDN NCAS NSRC2 VSS sky130_fd_pr__nfet_01v8 L=4 W=8.66 ad=2.5114 as=2.5114 pd=17.9 ps=17.9

* PMOS mirror feed
* d 0.27 g 0.73 s 0.035 b 0, 2 uA
XMN3A NSRC3 IREF NMID3 VSS sky130_fd_pr__nfet_01v8 L=15 W=18.2 ad=5.278 as=5.278 pd=36.98 ps=36.98
* d 0.035 g 0.73 s 0 b 0, 2 uA
XMN3B NMID3 IREF VSS VSS sky130_fd_pr__nfet_01v8 L=15 W=20.39 ad=5.9131 as=5.9131 pd=41.36 ps=41.36
* d 0.79 g 1.00 s 0.27 b 0, 2 uA
XMNC3 PDIODE NCAS NSRC3 VSS sky130_fd_pr__nfet_01v8 L=4 W=8.51 ad=2.4679 as=2.4679 pd=17.6 ps=17.6

* Amplifier bias
* d 0.27 g 0.73 s 0.035 b 0, 2 uA
XMN4A NSRC4 IREF NMID4 VSS sky130_fd_pr__nfet_01v8 L=11.5 W=14.14 ad=4.1006 as=4.1006 pd=28.86 ps=28.86
* d 0.035 g 0.73 s 0 b 0, 2 uA
XMN4B NMID4 IREF VSS VSS sky130_fd_pr__nfet_01v8 L=11.5 W=15.76 ad=4.5704 as=4.5704 pd=32.1 ps=32.1
* d 0.80 g 1.00 s 0.27 b 0, 2 uA
XMNC4 IB_AMP NCAS NSRC4 VSS sky130_fd_pr__nfet_01v8 L=4 W=8.51 ad=2.4679 as=2.4679 pd=17.6 ps=17.6

* Comparator bias
* d 0.27 g 0.73 s 0.035 b 0, 2 uA
XMN5A NSRC5 IREF NMID5 VSS sky130_fd_pr__nfet_01v8 L=11.5 W=14.14 ad=4.1006 as=4.1006 pd=28.86 ps=28.86
* d 0.035 g 0.73 s 0 b 0, 2 uA
XMN5B NMID5 IREF VSS VSS sky130_fd_pr__nfet_01v8 L=11.5 W=15.76 ad=4.5704 as=4.5704 pd=32.1 ps=32.1
* d 0.80 g 1.00 s 0.27 b 0, 2 uA
XMNC5 IB_CMP NCAS NSRC5 VSS sky130_fd_pr__nfet_01v8 L=4 W=8.51 ad=2.4679 as=2.4679 pd=17.6 ps=17.6

* PMOS reference branch
* d 1.42 g 0.79 s 1.62 b 1.62, 2 uA
XMP1 PSRC1 PDIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=52.03 ad=15.0887 as=15.0887 pd=104.64 ps=104.64
* d 0.79 g 0.60 s 1.42 b 1.62, 2 uA
XMPC1 PDIODE PCAS PSRC1 VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=18.3 ad=5.307 as=5.307 pd=37.18 ps=37.18

* IUP source
* d 1.42 g 0.79 s 1.62 b 1.62, 2 uA
XMP2 PSRC2 PDIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=52.03 ad=15.0887 as=15.0887 pd=104.64 ps=104.64
* d 0.75 g 0.60 s 1.42 b 1.62, 2 uA
XMPC2 IUP PCAS PSRC2 VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=18.27 ad=5.2983 as=5.2983 pd=37.12 ps=37.12

* NMOS cascode gate
* A diode copy of the cascode stands on a triode device that drops what the mirror units
* should, so NCAS follows the cascode's Vgs and NSRC stays at 0.27 to 0.34 V over corners.
* A plain diode would hold NCAS nearly fixed and push the cascodes out of saturation at ff_hot.
* d 1.00 g 0.79 s 1.62 b 1.62, 2.05 uA
XMP3 NCAS PDIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=52.03 ad=15.0887 as=15.0887 pd=104.64 ps=104.64
* d 1.00 g 1.00 s 0.27 b 0, 2 uA
XMNB NCAS NCAS NREP VSS sky130_fd_pr__nfet_01v8 L=4 W=8.39 ad=2.4331 as=2.4331 pd=17.36 ps=17.36
* d 0.27 g 1.00 s 0 b 0, 2 uA
XMNT NREP NCAS VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.87 ad=0.2523 as=0.2523 pd=2.32 ps=2.32

* PMOS cascode gate, the same arrangement from VDD
* d 0.60 g 0.73 s 0.035 b 0, 2.04 uA
XMN6A PCAS IREF NMID6 VSS sky130_fd_pr__nfet_01v8 L=11.5 W=14.14 ad=4.1006 as=4.1006 pd=28.86 ps=28.86
* d 0.035 g 0.73 s 0 b 0, 2.04 uA
XMN6B NMID6 IREF VSS VSS sky130_fd_pr__nfet_01v8 L=11.5 W=15.76 ad=4.5704 as=4.5704 pd=32.1 ps=32.1
* d 0.60 g 0.60 s 1.42 b 1.62, 2 uA
XMPB PCAS PCAS PREP VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=18.12 ad=5.2548 as=5.2548 pd=36.82 ps=36.82
* d 1.42 g 0.60 s 1.62 b 1.62, 2 uA
XMPT PREP PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=4.56 ad=1.3224 as=1.3224 pd=9.7 ps=9.7

* Start-up
* NCAS is held up by XMP3, whose gate needs XMNC3 and so NCAS itself, which leaves a state
* with no current. XMS breaks it. With NCAS low the bench current lifts IREF until XMS pulls
* NCAS up and XMNC1 conducts. In operation IREF sits below NCAS and XMS is off.
* d 1.62 g 1.40 s 0.60 b 0, 1 uA at start
* d 1.62 g 0.73 s 1.00 b 0, 2 pA in operation
XMS VDD IREF NCAS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.98 ad=0.5742 as=0.5742 pd=4.54 ps=4.54

* IREF clamp. The bench current arrives before the supply, and with NCAS still low the reference
* cascode is off, so IREF would charge towards 200 V on its 100 MOhm shunt. XMC holds it one
* threshold above VDD until the mirror conducts, and is off in operation.
* d 0.80 g 0.80 s 0 b 0, 2 uA at start
* d 0.73 g 0.73 s 1.62 b 0, 0.7 pA in operation
XMC IREF IREF VDD VSS sky130_fd_pr__nfet_01v8 L=1 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98

.ends bias_mirror
