# comparator: bias and tails above a channel, the signal chain below it in signal order
source [file join [file dirname [info script]] wiring.tcl]
load comparator -force
units microns
snap microns

# upper row, hung from its top
set row::height 61.2

# bias diode and tails
row::mos XMB3 nfet_01v8 0.59 0.5 1 LIMIT LIMIT VSS VSS
row::mos XMB2 pfet_01v8_lvt 6.36 2 2 LIMIT IB VDD VDD
row::mos XMB pfet_01v8_lvt 6.4 2 2 IB IB VDD VDD
row::mos XMT pfet_01v8_lvt 25.18 2 6 TAIL IB VDD VDD
row::mos XMT2 pfet_01v8_lvt 22.58 2 4 TAIL2 IB VDD VDD

# lower row, hung from the channel
set row::cursor 0.0
set row::well -1e9
set row::height 28.5

# preamplifier: pair AABBBBAA between its load resistors
row::resistor XR1 22.5 VSS PRE1 VSS
row::array PAIR pfet_01v8_lvt 6.075 0.4 TAIL {
    {XDUM1 TAIL TAIL TAIL}
    {XM1_1 TAIL INP PRE1}
    {XM1_2 PRE1 INP TAIL}
    {XM2_1 TAIL INN PRE2}
    {XM2_2 PRE2 INN TAIL}
    {XM2_3 TAIL INN PRE2}
    {XM2_4 PRE2 INN TAIL}
    {XM1_3 TAIL INP PRE1}
    {XM1_4 PRE1 INP TAIL}
    {XDUM2 TAIL TAIL TAIL}
}
row::resistor XR2 22.5 VSS PRE2 VSS

# gain pair ABBA
row::array GAIN pfet_01v8_lvt 4.76 0.5 VDD {
    {XDUM3 VDD VDD VDD}
    {XM3_1 TAIL2 PRE1 GAIN1}
    {XM4_1 TAIL2 PRE2 GAIN2}
    {XM4_2 GAIN2 PRE2 TAIL2}
    {XM3_2 GAIN1 PRE1 TAIL2}
    {XDUM4 VDD VDD VDD}
}

# diode and cross loads, mirrored about their centre
row::mos XM5 nfet_01v8 2.2 0.35 1 GAIN1 GAIN1 VSS VSS
row::mos XM7 nfet_01v8 1.45 0.35 1 GAIN1 GAIN2 VSS VSS
row::mos XM8 nfet_01v8 1.45 0.35 1 GAIN2 GAIN1 VSS VSS
row::mos XM6 nfet_01v8 2.2 0.35 1 GAIN2 GAIN2 VSS VSS

# push-pull stage, the gates of XM9 and XM12 next to the loads
row::mos XM10 pfet_01v8_lvt 0.93 0.35 1 MIRROR MIRROR VDD VDD
row::mos XM9 nfet_01v8 3.56 0.35 1 MIRROR GAIN1 VSS VSS
row::mos XM12 nfet_01v8 3.56 0.35 1 PUSHPULL GAIN2 VSS VSS
row::mos XM11 pfet_01v8_lvt 0.93 0.35 1 PUSHPULL MIRROR VDD VDD

# decision stage, the sinks XM14A to XM14D as four fingers
row::mos XM13 pfet_01v8_lvt 0.93 0.35 1 DECIDE PUSHPULL VDD VDD
row::mos XM14 nfet_01v8 0.59 0.5 4 DECIDE LIMIT VSS VSS

# output inverters
row::mos XM15 nfet_01v8 0.46 0.3 1 DECIDEB DECIDE VSS VSS
row::mos XM16 pfet_01v8_lvt 1.07 0.35 1 DECIDEB DECIDE VDD VDD
row::mos XM17 nfet_01v8 0.65 0.15 1 OUTB DECIDEB VSS VSS
row::mos XM18 pfet_01v8_lvt 1.63 0.35 1 OUTB DECIDEB VDD VDD
row::mos XM19 nfet_01v8 0.65 0.15 1 OUT OUTB VSS VSS
row::mos XM20 pfet_01v8_lvt 1.63 0.35 1 OUT OUTB VDD VDD


# fast nets joined in place, slow ones in the channel
row::local PRE1 24.8
row::local GAIN2 24.8
row::local PRE2 25.6
row::local GAIN1 25.6
row::local PUSHPULL 26.4
row::local DECIDEB 26.4
row::local MIRROR 27.2
row::local DECIDE 27.2

row::channel 30.0 {VDD VSS INP INN IB OUT OUTB}

select top cell
gds write build/layout/comparator.gds
quit -noprompt
