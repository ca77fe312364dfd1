# integrator_amp: input pair ABBA between the bias devices and the load, second stage with the
# nulling gate and the Miller capacitor at the far end
source [file join [file dirname [info script]] wiring.tcl]
load integrator_amp -force
units microns
snap microns

# the Miller capacitor's plates reach metal4 themselves, so their tracks come first
set row::order {MILLER OUT}

# bias diode, tail and replica feed
row::mos XM8 pfet_01v8_lvt 5.06 1 1 REPLICA IB VDD VDD
row::mos XMB pfet_01v8_lvt 2.29 1 1 IB IB VDD VDD
row::mos XM5 pfet_01v8_lvt 7.865 1 2 TAIL IB VDD VDD

# input pair, common centroid
row::mos XM1A pfet_01v8_lvt 9.17 1.5 1 MIRROR INN TAIL TAIL
row::mos XM2A pfet_01v8_lvt 9.17 1.5 1 STAGE1 INP TAIL TAIL
row::mos XM2B pfet_01v8_lvt 9.17 1.5 1 STAGE1 INP TAIL TAIL
row::mos XM1B pfet_01v8_lvt 9.17 1.5 1 MIRROR INN TAIL TAIL

# mirror load
row::mos XM3 nfet_01v8 2.63 1 1 MIRROR MIRROR VSS VSS
row::mos XM4 nfet_01v8 2.63 1 1 STAGE1 MIRROR VSS VSS

# nulling gate replica
row::mos XM11 nfet_01v8 1.28 0.5 1 REPLICA REPLICA VSS VSS
row::mos XMD pfet_01v8_lvt 0.61 0.35 1 VNULL VNULL REPLICA REPLICA
row::mos XM12 nfet_01v8 1.8 0.5 1 VNULL REPLICA VSS VSS

# second stage, nulling gate and Miller capacitor
row::mos XM7 pfet_01v8_lvt 8.225 1 8 OUT IB VDD VDD
row::mos XM6 nfet_01v8 5.035 0.5 4 OUT STAGE1 VSS VSS
row::mos XMRP pfet_01v8_lvt 7.04 0.35 2 STAGE1 VNULL MILLER MILLER
row::mos XMRN nfet_01v8 0.59 4 1 STAGE1 VDD MILLER VSS
row::mim XCC 12.5 12.5 MILLER OUT

row::finish {VDD VSS INP INN OUT IB}

select top cell
gds write build/layout/integrator_amp.gds
quit -noprompt
