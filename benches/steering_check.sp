Steering: the current into IFORCE against IUP and IDN in each state
.include ../cells/steering.spice

Vdd vdd 0 {vdd}

* the mirror's outputs as ideal sources of the reference current, IFORCE held at the virtual ground
Iup 0 iup {iref}
Idn idn 0 {iref}
Vforce iforce 0 0.6
Vlevel level 0 {iref}

* switch gates from the comparator's outputs, CH high first
Vch ch 0 {vdd}
Vchb chb 0 0

XDUT vdd 0 iup idn iforce ch chb steering

.control
set num_threads=1
option reltol=1e-7 abstol=1e-16 vntol=1e-10

* CH high: IUP flows into IFORCE, IDN takes its current from the PMOS dump
op
let reference = v(level)
let supply = v(vdd)
let source_error = abs(i(vforce) / reference - 1) * 100
let v_iup_v = v(iup)
let v_dumpdn_v = v(xdut.dumpdn)
echo "source_error_pct = $&source_error"
echo "v_iup_high_v = $&v_iup_v"
echo "v_dumpdn_high_v = $&v_dumpdn_v"

* CH low: IDN draws its current out of IFORCE, IUP runs into the NMOS dump
alter vch dc 0
alter vchb dc $&supply
op
let sink_error = abs(-i(vforce) / op1.reference - 1) * 100
let v_idn_v = v(idn)
let v_dumpup_v = v(xdut.dumpup)
echo "sink_error_pct = $&sink_error"
echo "v_idn_low_v = $&v_idn_v"
echo "v_dumpup_low_v = $&v_dumpup_v"

let force_error = max(op1.source_error, sink_error)
echo "force_error_pct = $&force_error"
.endc
.end
