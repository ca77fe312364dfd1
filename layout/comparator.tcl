# comparator: bias and tails, input pair ABBA between its load resistors, then the stages in
# signal order so that every fast node's track stays short
source [file join [file dirname [info script]] wiring.tcl]
load comparator -force
units microns
snap microns

# devices hang from the top of the row, and the fast nodes take the lowest tracks
set row::height 28.5
set row::order {PUSHPULL MIRROR DECIDE DECIDEB GAIN1 GAIN2 PRE1 PRE2 OUTB OUT LIMIT}

# bias diode and tails
row::mos XMB3 nfet_01v8 0.59 0.5 1 LIMIT LIMIT VSS VSS
row::mos XMB2 pfet_01v8_lvt 6.36 2 2 LIMIT IB VDD VDD
row::mos XMB pfet_01v8_lvt 6.4 2 2 IB IB VDD VDD
row::mos XMT pfet_01v8_lvt 12.59 2 12 TAIL IB VDD VDD
row::mos XMT2 pfet_01v8_lvt 11.29 2 8 TAIL2 IB VDD VDD

# preamplifier: pair in common centroid, a load resistor at each end
row::resistor XR1 22.5 PRE1 VSS VSS
row::mos XM1A pfet_01v8_lvt 12.145 0.4 1 PRE1 INP TAIL TAIL
row::mos XM2A pfet_01v8_lvt 12.145 0.4 1 PRE2 INN TAIL TAIL
row::mos XM2B pfet_01v8_lvt 12.145 0.4 1 PRE2 INN TAIL TAIL
row::mos XM1B pfet_01v8_lvt 12.145 0.4 1 PRE1 INP TAIL TAIL
row::resistor XR2 22.5 PRE2 VSS VSS

# gain stage and its cross-coupled loads
row::mos XM3 pfet_01v8_lvt 4.76 0.5 2 GAIN1 PRE1 TAIL2 VDD
row::mos XM4 pfet_01v8_lvt 4.76 0.5 2 GAIN2 PRE2 TAIL2 VDD
row::mos XM5 nfet_01v8 2.2 0.35 1 GAIN1 GAIN1 VSS VSS
row::mos XM7 nfet_01v8 1.45 0.35 1 GAIN1 GAIN2 VSS VSS
row::mos XM8 nfet_01v8 1.45 0.35 1 GAIN2 GAIN1 VSS VSS
row::mos XM6 nfet_01v8 2.2 0.35 1 GAIN2 GAIN2 VSS VSS

# push-pull stage
row::mos XM9 nfet_01v8 3.56 0.35 1 MIRROR GAIN1 VSS VSS
row::mos XM10 pfet_01v8_lvt 0.93 0.35 1 MIRROR MIRROR VDD VDD
row::mos XM11 pfet_01v8_lvt 0.93 0.35 1 PUSHPULL MIRROR VDD VDD
row::mos XM12 nfet_01v8 3.56 0.35 1 PUSHPULL GAIN2 VSS VSS

# decision stage
row::mos XM13 pfet_01v8_lvt 0.93 0.35 1 DECIDE PUSHPULL VDD VDD
# the four sink units XM14A to XM14D as four fingers of one device
row::mos XM14 nfet_01v8 0.59 0.5 4 DECIDE LIMIT VSS VSS

# output inverters
row::mos XM15 nfet_01v8 0.46 0.3 1 DECIDEB DECIDE VSS VSS
row::mos XM16 pfet_01v8_lvt 1.07 0.35 1 DECIDEB DECIDE VDD VDD
row::mos XM17 nfet_01v8 0.65 0.15 1 OUTB DECIDEB VSS VSS
row::mos XM18 pfet_01v8_lvt 1.63 0.35 1 OUTB DECIDEB VDD VDD
row::mos XM19 nfet_01v8 0.65 0.15 1 OUT OUTB VSS VSS
row::mos XM20 pfet_01v8_lvt 1.63 0.35 1 OUT OUTB VDD VDD

row::finish {VDD VSS INP INN IB OUT OUTB}

select top cell
gds write build/layout/comparator.gds
quit -noprompt
