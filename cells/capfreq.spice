* Capacitance-to-period converter, top level: the wiring of the leaf blocks in capfreq_blocks.spice

.subckt capfreq VDD VSS VREF IREF CSN CSNB CSP REFSEL BSEL OSC
XBIAS VDD_BIAS VSS IREF IUP IDN IB_AMP IB_CMP bias_mirror
XAMP VDD_AMP VSS VMID INN CSP IB_AMP integrator_amp
XCMP VDD_CMP VSS CSP VTH IB_CMP OSC OUTB comparator
XLADDER VREF_LADDER VSS OSC OUTB VTH VMID threshold_ladder
XSTEER VDD_STEER VSS IUP IDN IFORCE OSC OUTB steering
XMUX VDD_MUX VSS IFORCE INN CSN CSNB CSP REFSEL BSEL cap_mux

* each block's supply through its own sense source, so that benches read its current
VIDD_BIAS VDD VDD_BIAS 0
VIDD_AMP VDD VDD_AMP 0
VIDD_CMP VDD VDD_CMP 0
VIREF_LADDER VREF VREF_LADDER 0
VIDD_STEER VDD VDD_STEER 0
VIDD_MUX VDD VDD_MUX 0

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
