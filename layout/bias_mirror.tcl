# bias_mirror: one row, NMOS mirror units and PMOS units each between dummies
source [file join [file dirname [info script]] wiring.tcl]
load bias_mirror -force
units microns
snap microns

# NMOS mirror units, each two devices in series, the reference and the two currents in the middle
row::dummy DN1 nfet_01v8 13.77 10 1 VSS
row::mos XMN4A nfet_01v8 12.4 10 1 NSRC4 IREF NMID4 VSS
row::mos XMN4B nfet_01v8 13.77 10 1 NMID4 IREF VSS VSS
row::mos XMN2A nfet_01v8 18.2 15 1 NSRC2 IREF NMID2 VSS
row::mos XMN2B nfet_01v8 20.39 15 1 NMID2 IREF VSS VSS
row::mos XMN1A nfet_01v8 18.2 15 1 NSRC1 IREF NMID1 VSS
row::mos XMN1B nfet_01v8 20.39 15 1 NMID1 IREF VSS VSS
row::mos XMN3A nfet_01v8 18.2 15 1 NSRC3 IREF NMID3 VSS
row::mos XMN3B nfet_01v8 20.39 15 1 NMID3 IREF VSS VSS
row::mos XMN5A nfet_01v8 12.4 10 1 NSRC5 IREF NMID5 VSS
row::mos XMN5B nfet_01v8 13.77 10 1 NMID5 IREF VSS VSS
row::mos XMN6A nfet_01v8 12.4 10 1 PCAS IREF NMID6 VSS
row::mos XMN6B nfet_01v8 13.77 10 1 NMID6 IREF VSS VSS
row::dummy DN2 nfet_01v8 13.77 10 1 VSS

# NMOS cascodes and their gate replica
row::mos XMNC4 nfet_01v8 8.51 4 1 IB_AMP NCAS NSRC4 VSS
row::mos XMNC2 nfet_01v8 8.66 4 1 IDN NCAS NSRC2 VSS
row::mos XMNC1 nfet_01v8 8.55 4 1 IREF NCAS NSRC1 VSS
row::mos XMNC3 nfet_01v8 8.51 4 1 PDIODE NCAS NSRC3 VSS
row::mos XMNC5 nfet_01v8 8.51 4 1 IB_CMP NCAS NSRC5 VSS
row::mos XMNB nfet_01v8 8.39 4 1 NCAS NCAS NREP VSS
row::mos XMNT nfet_01v8 0.87 8 1 NREP NCAS VSS VSS

# start-up and IREF clamp
row::mos XMS nfet_01v8 1.98 1 1 VDD IREF NCAS VSS
row::mos XMC nfet_01v8 0.7 1 1 IREF IREF VDD VSS

# PMOS mirror units
row::dummy DP1 pfet_01v8_lvt 13.01 20 1 VDD
row::mos XMP1 pfet_01v8_lvt 13.01 20 4 PSRC1 PDIODE VDD VDD
row::mos XMP2 pfet_01v8_lvt 13.01 20 4 PSRC2 PDIODE VDD VDD
row::mos XMP3 pfet_01v8_lvt 13.01 20 4 NCAS PDIODE VDD VDD
row::dummy DP2 pfet_01v8_lvt 13.01 20 1 VDD

# PMOS cascodes and their gate replica
row::mos XMPC1 pfet_01v8_lvt 9.15 4 2 PDIODE PCAS PSRC1 VDD
row::mos XMPC2 pfet_01v8_lvt 9.135 4 2 IUP PCAS PSRC2 VDD
row::mos XMPB pfet_01v8_lvt 9.06 4 2 PCAS PCAS PREP VDD
row::mos XMPT pfet_01v8_lvt 4.56 8 1 PREP PCAS VDD VDD

row::finish {VDD VSS IREF IUP IDN IB_AMP IB_CMP}

select top cell
file mkdir build/layout
gds write build/layout/bias_mirror.gds
quit -noprompt
