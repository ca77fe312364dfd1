# steering: the source path left of IFORCE and the sink path right of it, each switch beside its dump
source [file join [file dirname [info script]] wiring.tcl]
load steering -force
units microns
snap microns

set row::order {IFORCE IUP IDN DUMPUP DUMPDN CH CHB}

# source path, dump outermost
row::mos XD1 nfet_01v8 8.27 2 4 DUMPUP DUMPUP VSS VSS
row::mos XS2 nfet_01v8 1.1 0.15 1 DUMPUP CHB IUP VSS
row::mos XS1 nfet_01v8 1.1 0.15 1 IFORCE CH IUP VSS

# sink path, mirrored
row::mos XS3 nfet_01v8 1.1 0.15 1 IFORCE CHB IDN VSS
row::mos XS4 nfet_01v8 1.66 0.15 1 DUMPDN CH IDN VSS
row::mos XD2 pfet_01v8_lvt 2.52 4 1 DUMPDN DUMPDN VDD VDD

row::finish {VDD VSS IUP IDN IFORCE CH CHB}

select top cell
gds write build/layout/steering.gds
quit -noprompt
