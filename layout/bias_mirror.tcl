# bias_mirror: NMOS units in a four-row common-centroid array, PMOS units interdigitated above
source [file join [file dirname [info script]] wiring.tcl]
load bias_mirror -force
units microns
snap microns

# Both NMOS groups are centred on x = 0, y = 0. Units 1 to 3 form a cross-coupled pair of rows with
# unit 1 in the middle, and units 4 to 6 do the same about unit 4 in the two outer rows. Each lower
# row is its upper row turned about the centre, so every unit's halves A and B share the centroid of
# the reference unit.

# bias units, upper row
unit::row 0 13.0 s {
    {XDUM1   nfet_01v8 7.07  11.5 1 VSS   VSS  VSS}
    {XMN5A_1 nfet_01v8 7.07  11.5 1 NSRC5 IREF NMID5}
    {XMN5B_1 nfet_01v8 7.88  11.5 1 NMID5 IREF VSS}
    {XMN4A_1 nfet_01v8 7.07  11.5 1 NSRC4 IREF NMID4}
    {XMN4B_1 nfet_01v8 7.88  11.5 1 NMID4 IREF VSS}
    {XMN6A_1 nfet_01v8 7.07  11.5 1 PCAS  IREF NMID6}
    {XMN6B_1 nfet_01v8 7.88  11.5 1 NMID6 IREF VSS}
    {XDUM2   nfet_01v8 7.88  11.5 1 VSS   VSS  VSS}
}

# reference and integrator units, upper row
unit::row 0 0.8 s {
    {XDUM3   nfet_01v8 9.1    15 1 VSS   VSS  VSS}
    {XMN2A_1 nfet_01v8 9.1    15 1 NSRC2 IREF NMID2}
    {XMN2B_1 nfet_01v8 10.195 15 1 NMID2 IREF VSS}
    {XMN1A_1 nfet_01v8 9.1    15 1 NSRC1 IREF NMID1}
    {XMN1B_1 nfet_01v8 10.195 15 1 NMID1 IREF VSS}
    {XMN3A_1 nfet_01v8 9.1    15 1 NSRC3 IREF NMID3}
    {XMN3B_1 nfet_01v8 10.195 15 1 NMID3 IREF VSS}
    {XDUM4   nfet_01v8 10.195 15 1 VSS   VSS  VSS}
}

# reference and integrator units, lower row
unit::row 0 -0.8 n {
    {XDUM5   nfet_01v8 10.195 15 1 VSS   VSS  VSS}
    {XMN3B_2 nfet_01v8 10.195 15 1 VSS   IREF NMID3}
    {XMN3A_2 nfet_01v8 9.1    15 1 NMID3 IREF NSRC3}
    {XMN1B_2 nfet_01v8 10.195 15 1 VSS   IREF NMID1}
    {XMN1A_2 nfet_01v8 9.1    15 1 NMID1 IREF NSRC1}
    {XMN2B_2 nfet_01v8 10.195 15 1 VSS   IREF NMID2}
    {XMN2A_2 nfet_01v8 9.1    15 1 NMID2 IREF NSRC2}
    {XDUM6   nfet_01v8 9.1    15 1 VSS   VSS  VSS}
}

# bias units, lower row
unit::row 0 -13.0 n {
    {XDUM7   nfet_01v8 7.88  11.5 1 VSS   VSS  VSS}
    {XMN6B_2 nfet_01v8 7.88  11.5 1 VSS   IREF NMID6}
    {XMN6A_2 nfet_01v8 7.07  11.5 1 NMID6 IREF PCAS}
    {XMN4B_2 nfet_01v8 7.88  11.5 1 VSS   IREF NMID4}
    {XMN4A_2 nfet_01v8 7.07  11.5 1 NMID4 IREF NSRC4}
    {XMN5B_2 nfet_01v8 7.88  11.5 1 VSS   IREF NMID5}
    {XMN5A_2 nfet_01v8 7.07  11.5 1 NMID5 IREF NSRC5}
    {XDUM8   nfet_01v8 7.07  11.5 1 VSS   VSS  VSS}
}

# NMOS cascodes, replica and start-up. Columns are carried up 8.9 um so that the small devices
# meet all fourteen buses of the row.
unit::row 0 22.4 s {
    {XDUM9 nfet_01v8 8.51 4 1 VSS    VSS  VSS}
    {XMNC4 nfet_01v8 8.51 4 1 NSRC4  NCAS IB_AMP}
    {XMNC2 nfet_01v8 8.66 4 1 NSRC2  NCAS IDN}
    {XMNC1 nfet_01v8 8.55 4 1 NSRC1  NCAS IREF}
    {XMNC3 nfet_01v8 8.51 4 1 NSRC3  NCAS PDIODE}
    {XMNC5 nfet_01v8 8.51 4 1 NSRC5  NCAS IB_CMP}
    {XMNB  nfet_01v8 8.39 4 1 NCAS   NCAS NREP}
    {XMNT  nfet_01v8 0.87 8 1 NREP   NCAS VSS}
    {XMC   nfet_01v8 0.7  1 1 IREF   IREF VDD}
    {XMS   nfet_01v8 1.98 1 1 VDD    IREF NCAS}
    {XDUM10 nfet_01v8 1.98 1 1 VSS   VSS  VSS}
} 8.9

# NMOS ring and tap strips
unit::ring nfet_01v8 -64.6 -22.2 64.6 32.4 VSS
unit::tap nfet_01v8 -64.6 64.6 11.65
unit::tap nfet_01v8 -64.6 64.6 -11.65

# PMOS cascodes and their replica
unit::row 0 36.2 s {
    {XDUM11 pfet_01v8_lvt 9.15  4 1 VDD   VDD  VDD}
    {XMPC1  pfet_01v8_lvt 9.15  4 2 PSRC1 PCAS PDIODE}
    {XMPC2  pfet_01v8_lvt 9.135 4 2 PSRC2 PCAS IUP}
    {XMPB   pfet_01v8_lvt 9.06  4 2 PREP  PCAS PCAS}
    {XMPT   pfet_01v8_lvt 4.56  8 1 VDD   PCAS PREP}
    {XDUM12 pfet_01v8_lvt 4.56  8 1 VDD   VDD  VDD}
}

# PMOS mirror units as 3 2 1 1 2 3, the reference in the middle
unit::row 0 47.6 s {
    {XDUM13 pfet_01v8_lvt 26.015 20 1 VDD   VDD    VDD}
    {XMP3_1 pfet_01v8_lvt 26.015 20 1 VDD   PDIODE NCAS}
    {XMP2_1 pfet_01v8_lvt 26.015 20 1 VDD   PDIODE PSRC2}
    {XMP1_1 pfet_01v8_lvt 26.015 20 1 VDD   PDIODE PSRC1}
    {XMP1_2 pfet_01v8_lvt 26.015 20 1 PSRC1 PDIODE VDD}
    {XMP2_2 pfet_01v8_lvt 26.015 20 1 PSRC2 PDIODE VDD}
    {XMP3_2 pfet_01v8_lvt 26.015 20 1 NCAS  PDIODE VDD}
    {XDUM14 pfet_01v8_lvt 26.015 20 1 VDD   VDD    VDD}
}

# n-well ring and tap strip
unit::ring pfet_01v8_lvt -86.0 34.4 86.0 75.2 VDD
unit::tap pfet_01v8_lvt -86.0 86.0 46.2

# unit nets rise on the left, shared nets on the right
set x -65.6
foreach net {NMID1 NMID2 NMID3 NMID4 NMID5 NMID6 NSRC1 NSRC2 NSRC3 NSRC4 NSRC5} {
    unit::riser $net $x
    set x [expr {$x - 0.8}]
}
set x 65.6
foreach net {IREF VSS PCAS NCAS PDIODE VDD PSRC1 PSRC2} {
    unit::riser $net $x
    set x [expr {$x + 0.8}]
}

# buses of the bias rows, mirrored about y = 0
foreach sign {1 -1} {
    unit::bus IREF [expr {$sign * 12.725}]
    set y 13.6
    foreach net {VSS NSRC5 NMID5 NSRC4 NMID4 PCAS NMID6} {
        unit::bus $net [expr {$sign * $y}]
        set y [expr {$y + 0.6}]
    }
}

# buses of the reference rows
foreach sign {1 -1} {
    unit::bus IREF [expr {$sign * 0.525}]
    set y 1.4
    foreach net {VSS NSRC2 NMID2 NSRC1 NMID1 NSRC3 NMID3} {
        unit::bus $net [expr {$sign * $y}]
        set y [expr {$y + 0.6}]
    }
}

# buses of the cascode row
unit::bus NCAS 22.125
set y 22.9
foreach net {NSRC4 IB_AMP NSRC2 IDN NSRC1 IREF NSRC3 PDIODE NSRC5 IB_CMP NCAS NREP VSS VDD} {
    unit::bus $net $y
    set y [expr {$y + 0.6}]
}

# buses of the PMOS rows
unit::bus PCAS 35.88
set y 36.7
foreach net {PSRC1 PDIODE PSRC2 IUP PREP PCAS VDD} {
    unit::bus $net $y
    set y [expr {$y + 0.6}]
}
unit::bus PDIODE 47.28
set y 48.2
foreach net {VDD NCAS PSRC2 PSRC1} {
    unit::bus $net $y
    set y [expr {$y + 0.6}]
}

unit::finish {VDD VSS IREF IUP IDN IB_AMP IB_CMP}

select top cell
file mkdir build/layout
gds write build/layout/bias_mirror.gds
quit -noprompt
