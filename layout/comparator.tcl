# comparator: bias and tails above a channel; below it the input pair, its load resistors, and the
# gain, push-pull, decision and output stages as a PMOS row over an NMOS row
source [file join [file dirname [info script]] wiring.tcl]
load comparator -force
units microns
snap microns

# x of a placed part's centre
proc at {name} {
    foreach entry $row::positions {
        if {[lindex $entry 0] eq $name} {return [lindex $entry 5]}
    }
    error "$name is not placed"
}

# bounds of placed cells, as x1 y1 x2 y2
proc extent {names} {
    set bounds {1e9 1e9 -1e9 -1e9}
    foreach name $names {
        select cell $name
        lassign [box values] x1 y1 x2 y2
        select clear
        lassign $bounds a b c d
        set bounds [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    return $bounds
}

# upper row, hung from its top
set row::height 61.2

# bias diodes and tails
row::mos XMB2 pfet_01v8_lvt 6.36 2 2 LIMIT IB VDD VDD
row::mos XMB pfet_01v8_lvt 6.4 2 2 IB IB VDD VDD
row::mos XMT pfet_01v8_lvt 25.18 2 6 TAIL IB VDD VDD
row::mos XMT2 pfet_01v8_lvt 22.58 2 4 TAIL2 IB VDD VDD

# lower row, hung from the channel
set row::cursor 0.0
set row::well -1e9
set row::height 28.5

# input pair AABBBBAA with dummies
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

# load resistors side by side between dummies
matched::resistors LOAD 22.5 VSS {
    {XDUM3 VSS VSS}
    {XR1 VSS PRE1}
    {XR2 VSS PRE2}
    {XDUM4 VSS VSS}
}
set left [expr {$row::cursor + 1.6}]

# Gain and output stages. The NMOS row's gates face the PMOS row's across the two rings, and each
# stage's PMOS stands over its NMOS partner, so that its output climbs one riser between them.
# Risers keep 1.6 um apart and clear of the drains of the stage they feed, since coupling from a
# stage's input to its output is multiplied by the stage's gain.
set pmos 22.3
set nmos [expr {$pmos - 5.0}]
set origin [expr {$left + 16.0}]
proc shift {dx} {return [expr {$::origin + $dx}]}

# NMOS loads in common centroid, XM5 and XM6 on one centre and XM7 and XM8 on it as well, each cross
# device beside the diode that shares its gate
unit::row [shift -8.2] $nmos n {
    {XDUM5 nfet_01v8 0.725 0.35 1 VSS VSS VSS}
    {XM8_1 nfet_01v8 0.725 0.35 1 VSS GAIN1 GAIN2}
    {XM5_1 nfet_01v8 1.1 0.35 1 GAIN1 GAIN1 VSS}
    {XM6_1 nfet_01v8 1.1 0.35 1 GAIN2 GAIN2 VSS}
    {XM7_1 nfet_01v8 0.725 0.35 1 VSS GAIN2 GAIN1}
    {XM7_2 nfet_01v8 0.725 0.35 1 GAIN1 GAIN2 VSS}
    {XM6_2 nfet_01v8 1.1 0.35 1 GAIN2 GAIN2 VSS}
    {XM5_2 nfet_01v8 1.1 0.35 1 GAIN1 GAIN1 VSS}
    {XM8_2 nfet_01v8 0.725 0.35 1 GAIN2 GAIN1 VSS}
    {XDUM6 nfet_01v8 0.725 0.35 1 VSS VSS VSS}
} 2.0

# NMOS stages, each at its own column, the LIMIT diode beside the sinks that share its gate
foreach {dx parts} {
    0.0 {{XM9 nfet_01v8 3.56 0.35 1 VSS GAIN1 MIRROR}}
    2.4 {{XM12 nfet_01v8 3.56 0.35 1 VSS GAIN2 PUSHPULL}}
    6.1825 {{XMB3 nfet_01v8 0.59 0.5 1 LIMIT LIMIT VSS} {XM14 nfet_01v8 0.59 0.5 4 VSS LIMIT DECIDE}}
    9.95 {{XM15 nfet_01v8 0.46 0.3 1 VSS DECIDE DECIDEB}}
    11.1 {{XM17 nfet_01v8 0.65 0.15 1 VSS DECIDEB OUTB}}
    12.15 {{XM19 nfet_01v8 0.65 0.15 1 VSS OUTB OUT}}
} {
    unit::row [shift $dx] $nmos n $parts 2.0
}

# PMOS gain pair ABBA over the loads, and the stages over their partners
unit::row [expr {([at XM7_1] + [at XM7_2]) / 2.0}] $pmos s {
    {XDUM7 pfet_01v8_lvt 4.76 0.5 1 VDD VDD VDD}
    {XM3_1 pfet_01v8_lvt 4.76 0.5 1 TAIL2 PRE1 GAIN1}
    {XM4_1 pfet_01v8_lvt 4.76 0.5 1 TAIL2 PRE2 GAIN2}
    {XM4_2 pfet_01v8_lvt 4.76 0.5 1 GAIN2 PRE2 TAIL2}
    {XM3_2 pfet_01v8_lvt 4.76 0.5 1 GAIN1 PRE1 TAIL2}
    {XDUM8 pfet_01v8_lvt 4.76 0.5 1 VDD VDD VDD}
}
set gain [expr {([at XM4_1] + [at XM4_2]) / 2.0}]
foreach {dx part} {
    0.8 {XM10 pfet_01v8_lvt 0.93 0.35 1 MIRROR MIRROR VDD}
    3.2 {XM11 pfet_01v8_lvt 0.93 0.35 1 VDD MIRROR PUSHPULL}
    5.0 {XM13 pfet_01v8_lvt 0.93 0.35 1 VDD PUSHPULL DECIDE}
    8.2 {XM16 pfet_01v8_lvt 1.07 0.35 1 VDD DECIDE DECIDEB}
    10.0 {XM18 pfet_01v8_lvt 1.63 0.35 1 VDD DECIDEB OUTB}
    11.6 {XM20 pfet_01v8_lvt 1.63 0.35 1 VDD OUTB OUT}
} {
    unit::row [shift $dx] $pmos s [list $part] 1.4
}

# rings
lassign [extent {XDUM5 XM8_1 XM5_1 XM6_1 XM7_1 XM7_2 XM6_2 XM5_2 XM8_2 XDUM6 XMB3 XM9 XM12 XM14 XM15 XM17 XM19}] x1 y1 x2 y2
unit::ring nfet_01v8 [expr {$x1 - 0.9}] [expr {$nmos - 4.9}] [expr {$x2 + 0.9}] [expr {$nmos + 1.8}] VSS
set limit [expr {$x2 + 2.1}]
lassign [extent {XDUM7 XM3_1 XM4_1 XM4_2 XM3_2 XDUM8 XM10 XM11 XM13 XM16 XM18 XM20}] x1 y1 x2 y2
unit::ring pfet_01v8_lvt [expr {$x1 - 0.9}] [expr {$pmos - 1.5}] [expr {$x2 + 0.9}] [expr {$pmos + 5.9}] VDD
set tap [expr {$x1 - 2.2}]

# NMOS bus levels down from the gates and PMOS levels up from them. The fast nets share the level
# nearest the gates, which keeps their risers short, and the rails lie between them and the gain nets.
set ngate [expr {$nmos + 0.275}]
set pgate [expr {$pmos - 0.32}]
set nstub [expr {$ngate + 0.6}]
set nstub2 [expr {$ngate + 1.2}]
foreach level {0 1 2 3} {set n$level [expr {$nmos - 0.5 - 0.6 * $level}]}
foreach level {0 1 2 3 4 5} {set p$level [expr {$pmos + 0.5 + 0.6 * $level}]}

# risers, the gain nets' over the loads
unit::riser GAIN1 [expr {([at XM6_2] + [at XM5_2]) / 2.0}]
unit::riser GAIN2 [expr {([at XM5_1] + [at XM6_1]) / 2.0}]
unit::riser MIRROR [shift 1.6]
unit::riser PUSHPULL [shift 3.9]
unit::riser DECIDE [at XM14]
unit::riser DECIDEB [shift 9.3]
unit::riser OUTB [shift 10.9]
unit::riser OUT [shift 12.5]
unit::riser LIMIT $limit
unit::riser PRE1 $tap
unit::riser VSS [expr {$gain - 3.5}]
unit::riser TAIL2 $gain
unit::riser VDD [expr {$gain + 3.5}]

# NMOS buses
foreach net {GAIN1 MIRROR PUSHPULL DECIDE DECIDEB OUTB OUT} {unit::bus $net $n0}
unit::bus VSS $n1
unit::bus GAIN2 $n2
unit::bus LIMIT $n2
unit::bus OUTB $ngate

# PMOS buses
unit::bus PRE1 $pgate
unit::bus MIRROR $pgate
unit::bus PUSHPULL $pgate
unit::bus DECIDE $pgate
unit::bus DECIDEB $pgate
unit::bus OUTB $pgate
foreach net {MIRROR PUSHPULL DECIDE DECIDEB OUTB OUT} {unit::bus $net $p0}
unit::bus VDD $p1
unit::bus GAIN1 $p3
unit::bus TAIL2 $p4
unit::bus GAIN2 $p5

# Gate stubs: gates climb in metal1 to buses above the gate line. XM9 and XM12 take the gain nets
# from the loads' gate runs this way, so that no gain riser passes their drains.
proc stub {x y0 y} {
    set x [row::centre $x]
    row::rect metal1 [expr {$x - 0.13}] [expr {min($y0 - 0.1, $y - 0.2)}] [expr {$x + 0.13}] [expr {max($y0 + 0.1, $y + 0.2)}]
    row::pad via1 $x $y 0.26
}
proc run {x1 x2 y} {
    row::rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.14}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.14}]
}
set runs [list \
    GAIN2 [expr {([at XM7_1] + [at XM7_2]) / 2.0}] [at XM12] $nstub \
    GAIN1 [expr {([at XM5_2] + [at XM8_2]) / 2.0}] [at XM9] $nstub2 \
    DECIDEB [at XM17] {} $nstub \
    DECIDE [at XM15] {} $nstub2]
foreach {net a b y} $runs {
    stub $a $ngate $y
    if {$b ne ""} {
        stub $b $ngate $y
        run $a $b $y
    } else {
        set b [dict get $unit::risers $net]
        run $a $b $y
        row::lift $b $y metal2
    }
}

# PRE2's gate run reaches its own bus below PRE1's by a metal1 stub
set y [row::centre [expr {$pgate - 0.6}]]
set pre2 [expr {$tap - 1.2}]
stub $gain $pgate $y
run $pre2 $gain $y
row::lift $pre2 $y metal2

unit::finish {}

# chain terminals for the straps
row::connect PRE1 $tap $pgate
row::connect PRE2 $pre2 $y
row::connect VSS [expr {$gain - 3.5}] $n1
row::connect TAIL2 $gain $p4
row::connect VDD [expr {$gain + 3.5}] $p1
row::connect LIMIT $limit $n2
row::connect OUTB [shift 10.9] $p0
row::connect OUT [shift 12.5] $p0

# fast nets joined in place, slow ones in the channel
row::local PRE1 26.5
row::local PRE2 27.9

row::channel 30.0 {VDD VSS INP INN IB OUT OUTB}

select top cell
gds write build/layout/comparator.gds
quit -noprompt
