# cap_mux: the six reference units in a dummy ring above the branch switches, the decoder under them
source [file join [file dirname [info script]] wiring.tcl]
load cap_mux -force
units microns
snap microns

# decoder row, one NOR gate a branch between the two select inverters
set row::height 10.0
set row::cursor 20.0
row::mos XIRN nfet_01v8 0.67 0.15 1 REFSELB REFSEL VSS VSS
row::mos XIRP pfet_01v8_lvt 2.12 0.35 1 REFSELB REFSEL VDD VDD
foreach {gate output a b} {R1 ON_R1 REFSELB BSEL A ON_A REFSEL BSEL B ON_B REFSEL BSELB R2 ON_R2 REFSELB BSELB} {
    row::mos XG${gate}N1 nfet_01v8 0.67 0.15 1 $output $a VSS VSS
    row::mos XG${gate}N2 nfet_01v8 0.67 0.15 1 $output $b VSS VSS
    row::mos XG${gate}P1 pfet_01v8_lvt 3.02 0.35 1 STACK_$gate $a VDD VDD
    row::mos XG${gate}P2 pfet_01v8_lvt 6.1 0.35 1 $output $b STACK_$gate VDD
}
row::mos XIBN nfet_01v8 0.67 0.15 1 BSELB BSEL VSS VSS
row::mos XIBP pfet_01v8_lvt 2.12 0.35 1 BSELB BSEL VDD VDD

# Switch row. Each branch's plate climbs to its own run above the row, and everything else drops
# into the channel, so that no plate runs beside INN or IFORCE.
set row::cursor 46.0
set row::well -1e9
set row::height 26.0
set run [expr {$row::height + 1.0}]
# Source and drain metal1 covers only the middle tenth of each column. The columns' coupling is
# what an unselected plate puts into INN and IFORCE, unratioed, and full columns put R1 / R2
# 0.063 % off 2 with both sensors fitted. Local interconnect carries the current along the rest of
# the column, which adds about 50 Ohm to the 1 kOhm sense switch; the extraction, capacitance
# only, leaves it out.
proc branch {plate select force sense} {
    row::mos $force nfet_01v8 2.16 0.15 1 $plate $select IFORCE VSS
    row::mos $sense nfet_01v8 3.83 0.15 1 INN $select $plate VSS
    foreach name [list $force $sense] {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name viasrc 10 viadrn 10
    }
    return [row::local $plate $::run]
}
lassign [branch R1PLATE ON_R1 XF1 XN1] r1 r1end

# Sensor A, and sensor B as its mirror image, so that CSN and CSNB see the same wiring
set start [row::centre $row::cursor]
lassign [branch CSN ON_A XF2 XN2] csn csnend
set end [row::centre [expr {$row::cursor - $row::close}]]
set axis [row::mirror $start [expr {$row::height - 7.0}] $end [expr {$run + 0.5}] 1.0 \
    {CSN CSNB ON_A ON_B XF2 XF3 XN2 XN3}]
set row::cursor [expr {2 * $axis - $start}]

lassign [branch R2PLATE ON_R2 XF4 XN4] r2 r2end

# Reference array: R1 at the four corners of a 2 x 3 core, R2 in its middle column, and a ring of
# dummy units with both plates on VSS
set side 24.85
# Every top plate is contacted by the generator's narrowest strip (1.31 % gives its 0.32 um
# minimum, one via3 wide), and the straps land on the strips. With full contacts the extraction
# put R1 4.5 % above 5 pF.
set coverage 1.31
# strip centre and half width, from the generator's 0.2 um contact margin and 5 nm metal4 surround
set middle [expr {0.2 + $side / 2.0}]
set half [expr {(($side - 0.4) * $coverage / 100.0 + 0.01) / 2.0}]
set pitch 28.9
set height 25.25
set base [expr {$run + 2.5}]
set tops {}
set top $base
foreach step {0 3.0 1.2 3.0} {
    set top [expr {$top + $step + $height}]
    lappend tops $top
}
lassign $tops t0 t1 t2 t3
set b1 [expr {$t1 - $height}]
set b2 [expr {$t2 - $height}]
set b3 [expr {$t3 - $height}]
set right [expr {4 * $pitch + 26.71}]
proc left {column} {return [expr {$column * $::pitch}]}

set units {
    XDUM1 0 0 XDUM2 1 0 XDUM3 2 0 XDUM4 3 0 XDUM5 4 0
    XDUM6 0 1 XC3 1 1 XC6 2 1 XC4 3 1 XDUM7 4 1
    XDUM8 0 2 XC1 1 2 XC5 2 2 XC2 3 2 XDUM9 4 2
    XDUM10 0 3 XDUM11 1 3 XDUM12 2 3 XDUM13 3 3 XDUM14 4 3
}
foreach {name column row} $units {
    plate::place $name $side $side [left $column] [lindex $tops $row] $coverage
}

# Ground grid: a strip in every gap beside the core and along its top and bottom, metal3 and
# metal4 stitched together. Metal4 breaks only where a plate's riser or AOUT passes.
proc stitch {x1 y1 x2 y2} {
    row::rect metal4 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [row::centre [expr {($y1 + $y2) / 2.0}]]
        for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 2.0}]} {row::pad via3 [row::centre $x] $y 0.32}
    } else {
        set x [row::centre [expr {($x1 + $x2) / 2.0}]]
        for {set y [expr {$y1 + 0.5}]} {$y < $y2 - 0.4} {set y [expr {$y + 2.0}]} {row::pad via3 $x [row::centre $y] 0.32}
    }
}
set upper [expr {$t2 + 1.15}]
set lower [expr {$b1 - 1.75}]
foreach y [list $upper $lower] {row::rect metal3 0 $y $right [expr {$y + 0.6}]}
foreach {a b} [list 0 [expr {[left 1] + 25.91}] [expr {[left 1] + 27.11}] [expr {[left 3] + 25.91}] [expr {[left 3] + 27.11}] $right] {
    stitch $a $upper $b [expr {$upper + 0.6}]
}
foreach {a b} [list 0 [expr {[left 2] + 25.91}] [expr {[left 2] + 27.11}] $right] {
    stitch $a $lower $b [expr {$lower + 0.6}]
}
foreach column {0 1 2 3} {
    set x [expr {[left $column] + 27.11}]
    row::rect metal3 $x $lower [expr {$x + 0.6}] [expr {$upper + 0.6}]
    if {$column == 0} {
        stitch $x $lower [expr {$x + 0.6}] [expr {$upper + 0.6}]
    } else {
        stitch $x $lower [expr {$x + 0.6}] $t1
        stitch $x $b2 [expr {$x + 0.6}] [expr {$upper + 0.6}]
    }
}

# Dummies: top plate to bottom plate, then to the grid, the top row by a chain to column 4
proc tie {column row} {
    set x [left $column]
    set y [expr {[lindex $::tops $row] - $::height / 2.0}]
    row::rect metal4 [expr {$x + $::middle}] [expr {$y - 1.0}] [expr {$x + 26.21}] [expr {$y + 1.0}]
    return [list $x $y]
}
foreach row {1 2} {
    lassign [tie 0 $row] x y
    row::rect metal4 [expr {$x + 26.69}] [expr {$y - 1.0}] [expr {$x + 27.11}] [expr {$y + 1.0}]
    lassign [tie 4 $row] x y
    row::rect metal4 [expr {[left 3] + 27.71}] [expr {$y - 1.0}] [expr {$x + $middle}] [expr {$y + 1.0}]
}
foreach column {0 1 2 3 4} {
    lassign [tie $column 0] x y
    row::rect metal4 [expr {$x + $middle - $half}] [expr {$t0 - 0.395}] [expr {$x + $middle + $half}] $lower
    lassign [tie $column 3] x y
    if {$column < 4} {
        row::rect metal4 [expr {$x + 26.69}] [expr {$y - 1.0}] [expr {$x + $pitch + $middle}] [expr {$y + 1.0}]
    }
}
row::rect metal4 [expr {[left 4] + $middle - $half}] [expr {$upper + 0.6}] [expr {[left 4] + $middle + $half}] [expr {$b3 + 0.395}]

# Core columns: the top plates' strips joined across the middle gap, the bottom plates by a metal3
# bridge clear of the strips, and every column to AOUT by one bar out to the right edge. The bar is
# the narrowest metal4 in the middle of the gap, to keep its fringe to the plates small, and spans
# all three columns whole, so that this fringe to R1 stays twice that to R2.
foreach column {1 2 3} {
    set x [left $column]
    row::rect metal4 [expr {$x + $middle - $half}] [expr {$t1 - 0.395}] [expr {$x + $middle + $half}] [expr {$b2 + 0.395}]
    row::rect metal3 [expr {$x + 19.6}] [expr {$t1 - 0.1}] [expr {$x + 20.6}] [expr {$b2 + 0.1}]
}
set aout [expr {$t1 + 0.45}]
row::rect metal4 [expr {[left 1] - 0.4}] $aout $right [expr {$aout + 0.3}]
box [row::grid [expr {$right - 0.6}]] [row::grid $aout] [row::grid $right] [row::grid [expr {$aout + 0.3}]]
label AOUT c metal4
port make 7

# R1 joined over the top of the core, outside the ground strip, and taken down the left edge to
# its switches. R2 leaves the middle column downwards between dummies.
set bar [expr {$upper + 0.9}]
foreach column {1 3} {
    set x [left $column]
    row::rect metal4 [expr {$x + 26.21}] [expr {$t2 - 0.06}] [expr {$x + 26.69}] [expr {$bar + 0.6}]
}
row::rect metal4 -1.1 $bar [expr {[left 3] + 26.69}] [expr {$bar + 0.6}]
# Both plates reach their switches from above, a track clear of the switch row, and drop onto the
# middle of their runs, so that neither passes over an IFORCE or INN terminal.
set approach [expr {$run + 1.4}]
row::rect metal4 -1.1 [expr {$approach - 0.2}] -0.5 [expr {$bar + 0.6}]
set x [expr {($r1 + $r1end) / 2.0}]
row::rect metal4 -1.1 [expr {$approach - 0.2}] [expr {$x + 0.2}] [expr {$approach + 0.2}]
row::rect metal4 [expr {$x - 0.2}] $run [expr {$x + 0.2}] $approach

set x [left 2]
set jog [expr {$lower - 0.9}]
row::rect metal4 [expr {$x + 26.21}] $jog [expr {$x + 26.69}] [expr {$b1 + 0.06}]
row::rect metal4 [expr {$x + 26.21}] $jog [expr {$x + 27.71}] [expr {$jog + 0.6}]
row::rect metal4 [expr {$x + 27.11}] [expr {$approach - 0.2}] [expr {$x + 27.71}] [expr {$jog + 0.6}]
set middle [expr {($r2 + $r2end) / 2.0}]
row::rect metal4 [expr {$middle - 0.2}] [expr {$approach - 0.2}] [expr {$x + 27.71}] [expr {$approach + 0.2}]
row::rect metal4 [expr {$middle - 0.2}] $run [expr {$middle + 0.2}] $approach

# sensor ports on their runs
foreach {net low port} [list CSN $csn 5 CSNB [expr {2 * $axis - $csnend}] 6] {
    box [row::grid $low] [row::grid [expr {$run - 0.2}]] [row::grid [expr {$low + 0.4}]] [row::grid [expr {$run + 0.2}]]
    label $net c metal4
    port make $port
}

# VSS from the array's last dummy down to the channel
set x [expr {[left 4] + 26.45}]
set y [expr {$row::height - 2.0}]
row::rect metal4 [expr {$x - 0.24}] [expr {$y - 0.2}] [expr {$x + 0.24}] [expr {$base + 0.1}]
row::pad via3 $x $y 0.32
row::pad metal3 $x $y 0.4
row::connect VSS $x $y

row::channel 16.0 {VDD VSS IFORCE INN CSN CSNB AOUT REFSEL BSEL}

select top cell
gds write build/layout/cap_mux.gds
quit -noprompt
