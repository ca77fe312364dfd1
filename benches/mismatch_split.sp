Mismatch split: period at 5 pF with mismatch in one block, the others nominal
.include ../cells/capfreq_blocks.spice
.include ../cells/capfreq.spice
.param split=1

* Each block sits in a wrapper that sets mismatch_factor for the kit devices under it, so only the
* block numbered split draws mismatch: 1 bias_mirror, 2 integrator_amp, 3 comparator,
* 4 threshold_ladder, 5 steering, 6 cap_mux.
.subckt split_bias_mirror VDD VSS IREF IUP IDN IB_AMP IB_CMP mismatch_factor=0
X1 VDD VSS IREF IUP IDN IB_AMP IB_CMP bias_mirror
.ends
.subckt split_integrator_amp VDD VSS INP INN OUT IB mismatch_factor=0
X1 VDD VSS INP INN OUT IB integrator_amp
.ends
.subckt split_comparator VDD VSS INP INN IB OUT OUTB mismatch_factor=0
X1 VDD VSS INP INN IB OUT OUTB comparator
.ends
.subckt split_threshold_ladder VREF VSS SEL SELB VTH VMID mismatch_factor=0
X1 VREF VSS SEL SELB VTH VMID threshold_ladder
.ends
.subckt split_steering VDD VSS IUP IDN IFORCE CH CHB mismatch_factor=0
X1 VDD VSS IUP IDN IFORCE CH CHB steering
.ends
.subckt split_cap_mux VDD VSS IFORCE INN CSN CSNB AOUT REFSEL BSEL mismatch_factor=0
X1 VDD VSS IFORCE INN CSN CSNB AOUT REFSEL BSEL cap_mux
.ends

* the converter's top level with the wrappers in place of its blocks
.subckt capfreq_split VDD VSS VREF IREF CSN CSNB CSP REFSEL BSEL OSC
XBIAS VDD VSS IREF IUP IDN IB_AMP IB_CMP split_bias_mirror mismatch_factor={split == 1}
XAMP VDD VSS VMID INN CSP IB_AMP split_integrator_amp mismatch_factor={split == 2}
XCMP VDD VSS CSP VTH IB_CMP OSC OUTB split_comparator mismatch_factor={split == 3}
XLADDER VREF VSS OSC OUTB VTH VMID split_threshold_ladder mismatch_factor={split == 4}
XSTEER VDD VSS IUP IDN IFORCE OSC OUTB split_steering mismatch_factor={split == 5}
XMUX VDD VSS IFORCE INN CSN CSNB CSP REFSEL BSEL split_cap_mux mismatch_factor={split == 6}
Cw_aout CSP VSS 20f
Cw_inn INN VSS 10f
Cw_iforce IFORCE VSS 10f
Cw_iup IUP VSS 10f
Cw_idn IDN VSS 10f
Cw_vth VTH VSS 10f
Cw_vmid VMID VSS 10f
Cw_osc OSC VSS 15f
Cw_outb OUTB VSS 15f
.ends

.include fixture.sp
XDUT vdd vss vref iref csn csnb csp refsel bsel osc capfreq_split

.ic v(csp)=0.6 v(csn)=0.6 v(xdut.inn)=0.6 v(osc)={vdd}

.control
set num_threads=1
set wr_singlescale
save v(osc) i(vdd)
tran 2n 14u
wrdata conversion.txt v(osc) i(vdd)
.endc
.end
