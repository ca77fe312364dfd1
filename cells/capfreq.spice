* Capacitance-to-period converter, top level: the wiring of the leaf blocks in capfreq_blocks.spice

.subckt capfreq VDD VSS VREF IREF CSN CSP REFSEL OSC
XBIAS VDD VSS IREF IUP IDN IB_AMP IB_CMP bias_mirror
XAMP VDD VSS VMID INN CSP IB_AMP integrator_amp
XCMP VDD VSS CSP VTH IB_CMP OSC OUTB comparator
XLADDER VREF VSS OSC OUTB VTH VMID threshold_ladder
XSTEER VDD VSS IUP IDN IFORCE OSC OUTB steering
XMUX VDD VSS IFORCE INN CSN CSP REFSEL cap_mux

* estimated wire loads between blocks
Cw_aout CSP VSS 20f
Cw_inn INN VSS 10f
Cw_iforce IFORCE VSS 10f
Cw_iup IUP VSS 10f
Cw_idn IDN VSS 10f
Cw_vth VTH VSS 10f
Cw_vmid VMID VSS 10f
Cw_osc OSC VSS 15f
Cw_outb OUTB VSS 15f
.ends capfreq
