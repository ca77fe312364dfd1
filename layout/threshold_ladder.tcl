# threshold_ladder: the selector beside the string, the tap capacitors beside the string's top and
# the midpoint bypass under them
source [file join [file dirname [info script]] wiring.tcl]
load threshold_ladder -force
units microns
snap microns

# The plate nets take the lowest tracks. A plate's strap crosses every track below its own, and VMID's
# rises between XC2 and XC3, so HIGH comes first and LOW after VMID.
set row::order {HIGH VMID LOW VSS VTH SEL SELB VREF}
set row::height 70.0

# selector, n-wells on the 0.9 V tap
row::mos XS2 pfet_01v8_lvt 3.36 0.35 1 HIGH SEL VTH HIGH
row::mos XS3 pfet_01v8_lvt 3.36 0.35 1 LOW SELB VTH HIGH
row::mos XS1 nfet_01v8 1.27 0.15 1 LOW SEL VTH VSS
row::mos XS4 nfet_01v8 1.27 0.15 1 HIGH SELB VTH VSS

# string in order from VREF, a dummy at each end
lassign [resistor::series {XRDUM1 XR1 XR2 XR3 XR4 XR5 XR6 XR7 XR8 XRDUM2} 1.41 64 \
    {VREF T1 HIGH T3 VMID T5 LOW T7 VSS} VSS {VREF HIGH VMID LOW VSS}] string top foot units
lassign $string left bottom right upper

# tap capacitors level with the string's top, 1.2 um apart for the VMID strap between them
set high [plate::place XC2 22.2 22.2 [expr {$right + 1.8}] $upper]
set low [plate::place XC3 22.2 22.2 [expr {[lindex $high 2] + 1.2}] $upper]
plate::strap HIGH $high 22.2
plate::strap LOW $low 22.2

# midpoint bypass under them, its plate markers 1.2 um clear of theirs
set strap [expr {[lindex $high 2] + 0.79}]
set mid [plate::place XC1 31.5 31.5 [expr {$strap - (31.5 + 1.86) / 2.0}] [expr {[lindex $high 1] - 1.4}]]
plate::strap VMID $mid 31.5 [expr {$strap - 0.3}] [expr {$strap + 0.3}]

# bottom plates joined in metal3 and taken to the string's VSS end
row::rect metal3 [expr {[lindex $high 2] - 0.1}] [lindex $high 1] [expr {[lindex $low 0] + 0.1}] [lindex $high 3]
row::rect metal3 [lindex $mid 0] [expr {[lindex $mid 3] - 0.1}] [lindex $mid 2] [expr {[lindex $high 1] + 0.1}]
set link [expr {$right + 0.4}]
row::rect metal1 [lindex $units end] [expr {$top - 0.2}] [expr {$link + 0.2}] [expr {$top + 0.2}]
row::lift $link $top metal1
row::rect metal3 [expr {$link - 0.2}] [expr {$top - 0.2}] [expr {[lindex $high 0] + 0.1}] [expr {$top + 0.2}]

row::finish {VREF VSS SEL SELB VTH VMID}

select top cell
gds write build/layout/threshold_ladder.gds
quit -noprompt
