# integrator_amp: PMOS row over NMOS row, the input pair over its load at the centre, the second
# stage, nulling gate and Miller capacitor on the right
source [file join [file dirname [info script]] wiring.tcl]
load integrator_amp -force
units microns
snap microns

# PMOS row, hung from y = 34.2 so that the tracks fit below it
set row::height 34.2

# bias diode, tail and replica feed
row::mos XM8 pfet_01v8_lvt 5.06 1 1 REPLICA IB VDD VDD
row::mos XMB pfet_01v8_lvt 2.29 1 1 IB IB VDD VDD
row::mos XM5 pfet_01v8_lvt 7.865 1 2 TAIL IB VDD VDD

# input pair ABBA, dummies on the tail
set pair [row::array PAIR pfet_01v8_lvt 9.17 1.5 TAIL {
    {XDUM1 TAIL TAIL TAIL}
    {XM1A TAIL INN MIRROR}
    {XM2A TAIL INP STAGE1}
    {XM2B STAGE1 INP TAIL}
    {XM1B MIRROR INN TAIL}
    {XDUM2 TAIL TAIL TAIL}
}]

# nulling gate and second stage source
row::mos XMRP pfet_01v8_lvt 7.04 0.35 2 STAGE1 VNULL MILLER MILLER
row::mos XM7 pfet_01v8_lvt 10.68 1 8 OUT IB VDD VDD

# XMD stays at the far end, because above XM11 and XM12 the channel could not order its VNULL
# and REPLICA straps against theirs.
row::mos XMD pfet_01v8_lvt 0.61 0.35 1 VNULL VNULL REPLICA REPLICA

# NMOS row, hung from the Miller capacitor's top
set row::cursor 0.0
set row::height 13.4

# nulling gate replica
row::mos XM11 nfet_01v8 1.28 0.5 1 REPLICA REPLICA VSS VSS
row::mos XM12 nfet_01v8 1.8 0.5 1 VNULL REPLICA VSS VSS

# mirror load ABBA under the pair
row::array LOAD nfet_01v8 1.315 1 VSS {
    {XDUM3 VSS VSS VSS}
    {XM3_1 VSS MIRROR MIRROR}
    {XM4_1 VSS MIRROR STAGE1}
    {XM4_2 STAGE1 MIRROR VSS}
    {XM3_2 MIRROR MIRROR VSS}
    {XDUM4 VSS VSS VSS}
} $pair

# second stage, nulling gate and Miller capacitor
row::mos XM6 nfet_01v8 6.52 0.5 4 OUT STAGE1 VSS VSS
row::mos XMRN nfet_01v8 0.59 4 1 STAGE1 VDD MILLER VSS
row::mim XCC 13 13 MILLER OUT

# tracks between the rows, which part at y = 16
row::channel 16.0 {VDD VSS INP INN OUT IB}

select top cell
gds write build/layout/integrator_amp.gds
quit -noprompt
