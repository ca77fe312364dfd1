# Row placement of the kit's device generators and straight-metal wiring, shared by the block scripts.
# Terminals climb metal3 straps to one metal4 track a net above the row; no two straps share an x.

namespace eval row {
    variable cursor 0.0
    variable gap 1.8
    variable close 0.6
    variable well -1e9
    variable pitch 0.8
    variable terminals {}
    variable top 0.0
    variable order {}
    variable height 0.0
    variable positions {}
}

# on the 5 nm grid, since an off-grid box is dropped
proc row::grid {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc row::rect {layer x1 y1 x2 y2} {
    box [row::grid $x1] [row::grid $y1] [row::grid $x2] [row::grid $y2]
    paint $layer
}

# Via centres sit on the 10 nm grid, so that both edges of a via and of the metal around it
# land on the 5 nm grid and stay concentric.
proc row::centre {value} {
    return [expr {round($value / 0.01) * 0.01}]
}

# a pad of side `size` on `layer`, centred
proc row::pad {layer x y size} {
    set half [expr {$size / 2.0}]
    row::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack from metal1 or metal2 up to metal3 at (x, y)
proc row::lift {x y from} {
    set x [row::centre $x]
    set y [row::centre $y]
    if {$from eq "metal1"} {
        row::rect metal1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
        row::pad via1 $x $y 0.26
    }
    # no taller than a metal2 bar, so that it leaves no notch beside a column's via
    row::rect metal2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    row::pad via2 $x $y 0.28
    row::pad metal3 $x $y 0.4
}

# via1 on a 0.23 um source or drain column, widened along the column
proc row::column_via {x y} {
    set x [row::centre $x]
    set y [row::centre $y]
    row::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    row::pad via1 $x $y 0.26
    row::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Gate or body centre of a placed device, written out by row::finish for the gradient run
proc row::record {name model w l nf x y} {
    variable positions
    lappend positions [list $name $model $w $l $nf [format %.3f $x] [format %.3f $y]]
}

proc row::connect {net x y} {
    variable terminals
    lappend terminals [list $net [row::centre $x] [row::centre $y]]
}

# With a row height set, every device hangs from the top of the row, so that the straps of the
# small, fast devices up to the channel stay short.
proc row::generate {name model parameters} {
    variable cursor
    variable height
    box [row::grid $cursor] 0um [row::grid $cursor] 0um
    set defaults [sky130::${model}_defaults]
    magic::gencell sky130::$model $name {*}[dict merge $defaults $parameters]
    select cell $name
    set bounds [box values]
    if {$height > 0} {
        set drop [expr {$height - [lindex $bounds 3]}]
        if {$drop < 0} {error "$name is taller than the row"}
        move n [row::grid $drop]
        set bounds [box values]
    }
    select clear
    return $bounds
}

# A transistor of nf fingers, w each. Terminals: drain, gate, source and bulk nets. The gate bar
# and the guard ring's metal bar are both at the bottom, which leaves the top for a drain bar.
proc row::mos {name model w l nf drain gate source bulk} {
    variable cursor
    variable pitch
    variable top
    variable close
    variable well

    # The generator alternates the gate contacts of short fingers, which the gate bar below assumes
    # are all at the bottom.
    if {$nf > 1 && $l < 0.35} {error "$name: fingers under 0.35 um need their own gate wiring"}

    # a single finger's source strap sits left of its ring
    if {$nf == 1} {set cursor [expr {$cursor + 0.7}]}
    # n-wells of neighbouring PMOS keep their spacing, whatever their nets
    if {[string match p* $model]} {
        set cursor [expr {max($cursor, $well + 1.4 + 0.265)}]
    }
    set bounds [row::generate $name sky130_fd_pr__$model [list w $w l $l nf $nf topc 0 botc 1 viagb 100]]
    lassign $bounds left bottom right upper
    set centre [expr {($left + $right) / 2.0}]
    set finger [expr {$l + 0.29}]
    if {[string match p* $model]} {set lift 1.1} else {set lift 1.05}
    set diffusion [expr {$bottom + $lift}]
    set crest [expr {$diffusion + $w}]
    set middle [row::centre [expr {$diffusion + $w / 2.0}]]
    row::record $name $model $w $l $nf $centre [expr {$diffusion + $w / 2.0}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$centre + ($i - $nf / 2.0) * $finger}]
    }

    # gate bar over every finger's contact, below the diffusion
    set gatey [expr {$diffusion - 0.3}]
    set first [expr {[lindex $columns 0] + $finger / 2.0}]
    set last [expr {[lindex $columns end] - $finger / 2.0}]
    row::rect metal1 [expr {$first - 0.1}] [expr {$diffusion - 0.39}] [expr {$last + 0.1}] [expr {$diffusion - 0.205}]
    set ringy [expr {$bottom + 0.265}]

    if {$nf == 1} {
        # source left, drain right, each by a metal2 stub to its strap
        set xs [expr {[lindex $columns 0] - 0.7}]
        set xd [expr {[lindex $columns 1] + 0.7}]
        set xg $first
        set xb [expr {$xd + $pitch}]
        row::column_via [lindex $columns 0] $middle
        row::rect metal2 [expr {$xs - 0.2}] [expr {$middle - 0.14}] [lindex $columns 0] [expr {$middle + 0.14}]
        row::column_via [lindex $columns 1] $middle
        row::rect metal2 [lindex $columns 1] [expr {$middle - 0.14}] [expr {$xd + 0.2}] [expr {$middle + 0.14}]
        row::lift $xs $middle metal2
        row::lift $xd $middle metal2
        set sourcey $middle
        set drainy $middle
        set slot_left [expr {$xs - 0.5}]
        set slot_right [expr {$xb + 0.5}]
    } else {
        set xg $first
        set xs [expr {$xg + $pitch}]
        set xd [expr {$xg + 2 * $pitch}]
        set xb [expr {$xg + 3 * $pitch}]
        set slot_left [expr {min($left, $xg - 0.5)}]
        set slot_right [expr {max($right, $xb + 0.5)}]
        if {$w >= 1.0} {
            # sources on even columns by an upper metal2 bar, drains on odd columns by a lower one
            set sourcey [row::centre [expr {$diffusion + 0.72 * $w}]]
            set drainy [row::centre [expr {$diffusion + 0.28 * $w}]]
            for {set i 0} {$i <= $nf} {incr i} {
                set x [lindex $columns $i]
                if {$i % 2 == 0} {column_via $x $sourcey} else {column_via $x $drainy}
            }
            row::rect metal2 $slot_left [expr {$drainy - 0.14}] $slot_right [expr {$drainy + 0.14}]
            row::lift $xd $drainy metal2
        } else {
            # narrow fingers: drains run up past the diffusion into a metal1 bar above it
            set sourcey $middle
            set drainy [expr {$crest + 0.27}]
            set low [expr {$xd - 0.2}]
            set high [expr {$xd + 0.2}]
            for {set i 0} {$i <= $nf} {incr i} {
                set x [lindex $columns $i]
                if {$i % 2 == 0} {
                    column_via $x $sourcey
                } else {
                    row::rect metal1 [expr {$x - 0.115}] $crest [expr {$x + 0.115}] [expr {$crest + 0.4}]
                    set low [expr {min($low, $x - 0.115)}]
                    set high [expr {max($high, $x + 0.115)}]
                }
            }
            row::rect metal1 $low [expr {$crest + 0.14}] $high [expr {$crest + 0.4}]
            row::lift $xd $drainy metal1
        }
        row::rect metal2 $slot_left [expr {$sourcey - 0.14}] $slot_right [expr {$sourcey + 0.14}]
        row::lift $xs $sourcey metal2
    }
    row::lift $xg $gatey metal1
    row::lift $xb $ringy metal1
    if {$xb + 0.2 > $right - 0.29} {
        # the ring bar runs on in metal1 to its strap
        row::rect metal1 [expr {$right - 0.5}] [expr {$bottom + 0.15}] [expr {$xb + 0.2}] [expr {$bottom + 0.38}]
    }

    row::connect $drain $xd $drainy
    row::connect $gate $xg $gatey
    row::connect $source $xs $sourcey
    row::connect $bulk $xb $ringy

    if {[string match p* $model]} {set well $right}
    set top [expr {max($top, $upper)}]
    set cursor [expr {$slot_right + $close}]
}

# A dummy transistor with every terminal on one rail, dropped by LVS as shorted.
proc row::dummy {name model w l nf rail} {
    row::mos $name $model $w $l $nf $rail $rail $rail $rail
}

# High-resistance poly resistor: terminal a at the bottom, b at the top, guard ring on the substrate
proc row::resistor {name l a b bulk} {
    variable pitch
    variable top
    variable gap
    variable cursor

    set cursor [expr {$cursor + $gap + 0.7}]
    set bounds [row::generate $name sky130_fd_pr__res_high_po_0p35 [list l $l viagt 100]]
    lassign $bounds left bottom right upper
    set centre [expr {($left + $right) / 2.0}]
    row::record $name res_high_po_0p35 0.35 $l 1 $centre [expr {($bottom + $upper) / 2.0}]
    set lowy [expr {$bottom + 1.9}]
    set highy [expr {$upper - 1.9}]
    set xa [expr {$centre - 1.2}]
    set xb [expr {$centre + 1.2}]
    set xr [expr {$xb + $pitch}]
    set centre [row::centre $centre]
    foreach {x y} [list $xa $lowy $xb $highy] {
        set y [row::centre $y]
        row::rect metal1 [expr {$centre - 0.16}] [expr {$y - 0.2}] [expr {$centre + 0.16}] [expr {$y + 0.2}]
        row::pad via1 $centre $y 0.26
        row::rect metal2 [expr {min($x, $centre) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $centre) + 0.2}] [expr {$y + 0.2}]
        row::lift $x $y metal2
    }
    set ringy [expr {$upper - 0.265}]
    row::lift $xr $ringy metal1
    row::connect $a $xa $lowy
    row::connect $b $xb $highy
    row::connect $bulk $xr $ringy
    set top [expr {max($top, $upper)}]
    set cursor [expr {max($right, $xr + 0.5) + $gap}]
}

# MIM capacitor: top plate and bottom plate both reach metal4 from the generator. Its nets must come
# first in the track order, the top plate's lowest, so that their metal4 straps cross no other track.
proc row::mim {name w l topnet bottomnet} {
    variable top
    variable gap
    variable cursor
    variable terminals
    set cursor [expr {$cursor + $gap}]
    set bounds [row::generate $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
    lassign $bounds left bottom right upper
    lappend terminals [list $topnet [expr {$left + $w / 2.0}] $upper mim [expr {$left + 0.395}] [expr {$left + $w - 0.395}]]
    lappend terminals [list $bottomnet [expr {$right - 0.26}] $upper mim [expr {$right - 0.5}] [expr {$right - 0.02}]]
    set top [expr {max($top, $upper)}]
    set cursor [expr {$right + $gap}]
}

# A net's metal4 track from low to high at y, labelled as a port when the net is one of ports
proc row::track {net low high y ports} {
    row::rect metal4 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
    set port [lsearch -exact $ports $net]
    if {$port >= 0} {
        box [row::grid $low] [row::grid [expr {$y - 0.2}]] [row::grid [expr {$low + 0.4}]] [row::grid [expr {$y + 0.2}]]
        label $net c metal4
        port make [expr {$port + 1}]
    }
}

# One metal4 track a net above the row, metal3 straps up from every terminal, ports labelled.
proc row::finish {ports} {
    variable terminals
    variable top
    variable order
    row::write_positions
    set nets $order
    foreach terminal $terminals {
        set net [lindex $terminal 0]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    set index 0
    foreach net $nets {
        set y [row::centre [expr {$top + 1.0 + $index * 0.8}]]
        set low 1e9
        set high -1e9
        foreach terminal $terminals {
            lassign $terminal name x y0 kind x1 x2
            if {$name ne $net} continue
            if {$kind eq "mim"} {
                row::rect metal4 $x1 [expr {$y0 - 0.5}] $x2 [expr {$y + 0.2}]
                set low [expr {min($low, $x1)}]
                set high [expr {max($high, $x2)}]
            } else {
                row::rect metal3 [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                row::pad via3 $x $y 0.32
                set low [expr {min($low, $x - 0.2)}]
                set high [expr {max($high, $x + 0.2)}]
            }
        }
        # a net with one terminal still needs the least metal4 area
        set high [expr {max($high, $low + 1.0)}]
        row::track $net $low $high $y $ports
        incr index
    }
}

# build/layout/CELL.positions: one placed device a line (name, model, w, l, nf, x, y in um)
proc row::write_positions {} {
    variable positions
    set cell [cellname list self]
    file mkdir build/layout
    set file [open build/layout/$cell.positions w]
    foreach entry $positions {puts $file [join $entry " "]}
    close $file
}

# Matched unit devices of one size in one generated cell, each unit in its own diffusion and all of
# them inside one guard ring on bulk. Each unit is {name left gate right}, the nets of its left
# column, its gate and its right column. A unit with every net on bulk is a dummy and is tied to the
# ring in metal1. Column nets run on metal2 bars across the diffusion, and the gates of neighbouring
# units on one net share a metal1 bar. With centre given, the array is centred on that x. Returns
# the array's centre.
proc row::array {name model w l bulk units {centre {}}} {
    variable cursor
    variable close
    variable well
    variable top
    variable pitch

    set nf [llength $units]
    if {$l < 0.35} {error "$name: units under 0.35 um need their own gate wiring"}
    if {[string match p* $model]} {
        set cursor [expr {max($cursor, $well + 1.4 + 0.265)}]
    }
    set bounds [row::generate $name sky130_fd_pr__$model [list w $w l $l nf $nf topc 0 botc 1 viagb 100 doverlap 0]]
    lassign $bounds left bottom right upper
    if {$centre ne ""} {
        set shift [row::centre [expr {$centre - ($left + $right) / 2.0}]]
        if {$left + $shift < $cursor - 0.27} {error "$name does not fit left of x = $centre"}
        select cell $name
        if {$shift >= 0} {move e [row::grid $shift]} else {move w [row::grid [expr {-$shift}]]}
        select clear
        set left [expr {$left + $shift}]
        set right [expr {$right + $shift}]
    }
    set middle [expr {($left + $right) / 2.0}]

    # The unit pitch is the generator's for separate diffusions. It is checked against the bounds,
    # since the kit may change that geometry.
    set step [expr {$l + 0.86}]
    if {abs($right - $left - $nf * $step - 1.1) > 0.006} {error "$name: unexpected unit pitch"}
    if {[string match p* $model]} {set lift 1.1} else {set lift 1.05}
    set diffusion [expr {$bottom + $lift}]
    set reach [expr {$l / 2.0 + 0.145}]
    set gatey [expr {$diffusion - 0.3}]
    set ringy [expr {$bottom + 0.265}]

    # units, columns and gate runs
    set columns {}
    set runs {}
    set previous {}
    for {set i 0} {$i < $nf} {incr i} {
        lassign [lindex $units $i] unit lnet gnet rnet
        set x [expr {$middle + ($i - ($nf - 1) / 2.0) * $step}]
        row::record $unit $model $w $l 1 $x [expr {$diffusion + $w / 2.0}]
        if {$lnet eq $bulk && $gnet eq $bulk && $rnet eq $bulk} {
            row::rect metal1 [expr {$x - $reach - 0.115}] [expr {$bottom + 0.15}] \
                [expr {$x + $reach + 0.115}] [expr {$diffusion + 0.2}]
            set previous {}
            continue
        }
        lappend columns [list $lnet [expr {$x - $reach}]] [list $rnet [expr {$x + $reach}]]
        set low [expr {$x - $l / 2.0 + 0.02}]
        set high [expr {$x + $l / 2.0 - 0.02}]
        if {$gnet eq $previous} {
            lset runs end 2 $high
        } else {
            lappend runs [list $gnet $low $high]
        }
        set previous $gnet
    }

    # metal2 bars, one a column net, spread over the diffusion
    set nets {}
    foreach column $columns {
        if {[lsearch -exact $nets [lindex $column 0]] < 0} {lappend nets [lindex $column 0]}
    }
    set count [llength $nets]
    set spacing [expr {max(0.45, $w / $count)}]
    if {($count - 1) * $spacing + 0.32 > $w} {error "$name: $count column nets do not fit on w = $w"}
    set bars {}
    for {set j 0} {$j < $count} {incr j} {
        set net [lindex $nets $j]
        set y [row::centre [expr {$diffusion + $w / 2.0 + ($j - ($count - 1) / 2.0) * $spacing}]]
        set xs {}
        foreach column $columns {
            if {[lindex $column 0] eq $net} {lappend xs [lindex $column 1]}
        }
        lappend bars [list $net $y $xs]
    }

    # Gate runs get their lifts first, as they have the least room, then the bars and the ring, each
    # as near its own centre as the 0.8 um strap pitch allows.
    set requests {}
    foreach run $runs {
        lassign $run net low high
        lappend requests [list $net gate $gatey [expr {($low + $high) / 2.0}] [expr {$low + 0.2}] [expr {$high - 0.2}]]
    }
    foreach bar $bars {
        lassign $bar net y xs
        set sum 0.0
        foreach x $xs {set sum [expr {$sum + $x}]}
        lappend requests [list $net bar $y [expr {$sum / [llength $xs]}] [expr {$left + 0.6}] [expr {$right - 0.6}]]
    }
    lappend requests [list $bulk ring $ringy [expr {$left + 0.6}] [expr {$left + 0.6}] [expr {$right - 0.6}]]
    set taken {}
    foreach request $requests {
        lassign $request net kind y want low high
        set found {}
        for {set k 0} {$k < 2000 && $found eq ""} {incr k} {
            foreach x [list [expr {$want + $k * 0.05}] [expr {$want - $k * 0.05}]] {
                if {$x < $low || $x > $high} continue
                set x [row::centre $x]
                set free 1
                foreach other $taken {
                    if {abs($other - $x) < $pitch} {set free 0}
                }
                if {$free} {set found $x; break}
            }
        }
        if {$found eq ""} {error "$name: no room for the strap of $net"}
        lappend taken $found
        set x $found
        switch $kind {
            gate {
                row::lift $x $y metal1
            }
            bar {
                set xs [lindex $bars [lsearch -exact -index 0 $bars $net] 2]
                set first [expr {min($x - 0.2, [tcl::mathfunc::min {*}$xs] - 0.13)}]
                set last [expr {max($x + 0.2, [tcl::mathfunc::max {*}$xs] + 0.13)}]
                row::rect metal2 $first [expr {$y - 0.14}] $last [expr {$y + 0.14}]
                foreach column $xs {row::column_via $column $y}
                row::lift $x $y metal2
            }
            ring {
                row::lift $x $y metal1
            }
        }
        row::connect $net $x $y
    }
    foreach run $runs {
        lassign $run net low high
        row::rect metal1 $low [expr {$diffusion - 0.39}] $high [expr {$diffusion - 0.205}]
    }

    if {[string match p* $model]} {set well $right}
    set top [expr {max($top, $upper)}]
    set cursor [expr {$right + $close}]
    return $middle
}

# Metal4 tracks in a channel between two rows. Terminals below split strap up to their net's track
# and those above strap down. Nets share a track where their spans leave room. Where the straps of
# two nets from opposite rows would meet, the net from above takes the higher track, and every track
# that passes over a MIM's plate straps lies above the plate's own track.
proc row::channel {split ports} {
    variable terminals
    variable pitch
    row::write_positions

    # rows and spans
    set floor -1e9
    set ceiling 1e9
    set nets {}
    foreach terminal $terminals {
        lassign $terminal net x y kind x1 x2
        # metal3 straps keep 1.34 um from a MIM's plate
        if {$kind eq "mim"} {set edge [expr {$y + 0.9}]} elseif {$y < $split} {set edge [expr {$y + 0.2}]} else {set edge [expr {$y - 0.2}]}
        if {$y < $split} {set floor [expr {max($floor, $edge)}]} else {set ceiling [expr {min($ceiling, $edge)}]}
        if {$kind ne "mim"} {set x1 [expr {$x - 0.2}]; set x2 [expr {$x + 0.2}]}
        if {![dict exists $nets $net]} {dict set nets $net [list $x1 $x2]}
        lassign [dict get $nets $net] low high
        dict set nets $net [list [expr {min($low, $x1)}] [expr {max($high, $x2)}]]
    }
    dict for {net span} $nets {
        lassign $span low high
        dict set nets $net [list $low [expr {max($high, $low + 1.0)}]]
    }

    # which net must lie above which
    set above {}
    foreach net [dict keys $nets] {dict set above $net {}}
    foreach upper $terminals {
        lassign $upper a xa ya kind
        if {$ya < $split || $kind eq "mim"} continue
        foreach lower $terminals {
            lassign $lower b xb yb kind
            if {$yb >= $split || $kind eq "mim" || $a eq $b} continue
            if {abs($xa - $xb) < 0.7} {dict lappend above $a $b}
        }
    }
    foreach plate $terminals {
        lassign $plate m x y kind x1 x2
        if {$kind ne "mim"} continue
        dict for {net span} $nets {
            lassign $span low high
            if {$net ne $m && $low < $x2 + 0.3 && $high > $x1 - 0.3} {dict lappend above $net $m}
        }
    }
    foreach one $terminals {
        lassign $one b xb yb kind
        if {$kind eq "mim"} continue
        foreach other $terminals {
            lassign $other c xc yc kind
            if {$kind eq "mim" || $b eq $c || ($yb < $split) != ($yc < $split)} continue
            if {abs($xb - $xc) < 0.7} {error "straps of $b and $c at x = $xb and $xc are too close"}
        }
    }

    # tracks from the floor up, each filled from the left
    set track {}
    set level 0
    while {[dict size $track] < [dict size $nets]} {
        set ready {}
        dict for {net span} $nets {
            if {[dict exists $track $net]} continue
            set free 1
            foreach below [dict get $above $net] {
                if {![dict exists $track $below] || [dict get $track $below] >= $level} {set free 0}
            }
            if {$free} {lappend ready [list $net {*}$span]}
        }
        if {$ready eq ""} {
            set left [lmap net [dict keys $nets] {if {[dict exists $track $net]} continue; set net}]
            error "the channel cannot order [join $left {, }], whose straps block each other"
        }
        set edge -1e9
        foreach candidate [lsort -real -index 1 $ready] {
            lassign $candidate net low high
            if {$low < $edge + 0.5} continue
            dict set track $net $level
            set edge $high
        }
        incr level
    }
    set first [expr {$floor + 0.5}]
    if {$first + ($level - 1) * $pitch + 0.5 > $ceiling} {
        error [format "the channel needs %.2f um more height" [expr {$first + ($level - 1) * $pitch + 0.5 - $ceiling}]]
    }

    # straps, tracks and port labels
    dict for {net span} $nets {
        lassign $span low high
        set y [row::centre [expr {$first + [dict get $track $net] * $pitch}]]
        foreach terminal $terminals {
            lassign $terminal name x y0 kind x1 x2
            if {$name ne $net} continue
            if {$kind eq "mim"} {
                row::rect metal4 $x1 [expr {$y0 - 0.5}] $x2 [expr {$y + 0.2}]
            } elseif {$y0 < $split} {
                row::rect metal3 [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                row::pad via3 $x $y 0.32
            } else {
                row::rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y0 + 0.2}]
                row::pad via3 $x $y 0.32
            }
        }
        # straps of one net from both rows that come too close for a gap are joined at the track
        set xs [lsort -real [lmap terminal $terminals {
            if {[lindex $terminal 0] ne $net || [lindex $terminal 3] eq "mim"} continue
            lindex $terminal 1
        }]]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.7} {row::rect metal3 $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]}
        }
        row::track $net $low $high $y $ports
    }
    return $level
}

# A net joined where it lies, by one metal4 run at y over its terminals so far, each strapped up or
# down to it in metal3. Its terminals leave the channel. Runs of different nets at one y must not
# overlap, and a run must keep 0.3 um from the channel's first track.
proc row::local {net y} {
    variable terminals
    set y [row::centre $y]
    set low 1e9
    set high -1e9
    set rest {}
    foreach terminal $terminals {
        lassign $terminal name x y0 kind
        if {$name ne $net} {
            lappend rest $terminal
            continue
        }
        if {$kind eq "mim"} {error "$net: a MIM plate cannot join a local run"}
        # at least 0.6 um long, for the least metal3 area
        set bottom [expr {min($y, $y0, ($y + $y0) / 2.0 - 0.1)}]
        set upper [expr {max($y, $y0, ($y + $y0) / 2.0 + 0.1)}]
        row::rect metal3 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$upper + 0.2}]
        row::pad via3 $x $y 0.32
        set low [expr {min($low, $x - 0.2)}]
        set high [expr {max($high, $x + 0.2)}]
    }
    if {$low > $high} {error "$net has no terminal to join"}
    set high [expr {max($high, $low + 1.0)}]
    row::rect metal4 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
    set terminals $rest
    return [list $low $high]
}

# Common-centroid arrays of unit devices without rings of their own. Metal2 buses run along the rows
# and metal3 risers join them across rows. A riser may pass over devices, so risers need only a distinct x.

namespace eval unit {
    variable gap 0.3
    variable columns {}
    variable gates {}
    variable risers {}
    variable buses {}
}

# gate-side diffusion edge from the generator's bounds, and gate contact centre from the diffusion
proc unit::offsets {model} {
    if {[string match p* $model]} {return {0.5 0.32}}
    return {0.44 0.275}
}

proc unit::shift {name dx dy} {
    select cell $name
    if {$dx > 0} {move e [row::grid $dx]} elseif {$dx < 0} {move w [row::grid [expr {-$dx}]]}
    if {$dy > 0} {move n [row::grid $dy]} elseif {$dy < 0} {move s [row::grid [expr {-$dy}]]}
    set bounds [box values]
    select clear
    return $bounds
}

proc unit::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# One row of parts centred on x = centre. A part is {name model w l nf even gate odd}, where even and
# odd are the nets of its source and drain columns counted from the left. With side s the gate
# contacts lie below the row and every diffusion starts at y = edge; with side n they lie above and
# every diffusion ends there. Columns shorter than reach are carried on in metal1 away from the gate.
proc unit::row {centre edge side parts {reach 0}} {
    variable gap
    variable columns
    variable gates

    # generate left to right, then centre the row
    set cursor 0.0
    set placed {}
    foreach part $parts {
        lassign $part name model w l nf even gate odd
        if {$nf > 1 && $l < 0.35} {error "$name: fingers under 0.35 um need their own gate wiring"}
        set top [expr {$side eq "n"}]
        set parameters [list w $w l $l nf $nf guard 0 topc $top botc [expr {1 - $top}]]
        box [row::grid $cursor] 0um [row::grid $cursor] 0um
        magic::gencell sky130::sky130_fd_pr__$model $name {*}[dict merge [sky130::sky130_fd_pr__${model}_defaults] $parameters]
        select cell $name
        lassign [box values] left bottom right upper
        select clear
        lappend placed [list $part $bottom $upper]
        set cursor [expr {$right + $gap}]
    }
    set dx [unit::snap [expr {$centre - ($cursor - $gap) / 2.0}]]

    set previous {}
    foreach entry $placed {
        lassign $entry part bottom upper
        lassign $part name model w l nf even gate odd
        lassign [unit::offsets $model] lift contact
        if {$side eq "s"} {
            set dy [unit::snap [expr {$edge - $bottom - $lift}]]
            set y1 $edge
            set y2 [expr {$edge + $w}]
            set gatey [expr {$edge - $contact}]
            set far [expr {max($y2, $edge + $reach)}]
        } else {
            set dy [unit::snap [expr {$edge - $upper + $lift}]]
            set y1 [expr {$edge - $w}]
            set y2 $edge
            set gatey [expr {$edge + $contact}]
            set far [expr {min($y1, $edge - $reach)}]
        }
        lassign [unit::shift $name $dx $dy] left bottom right upper
        set middle [expr {($left + $right) / 2.0}]
        set finger [expr {$l + 0.29}]
        row::record $name $model $w $l $nf $middle [expr {($y1 + $y2) / 2.0}]

        # source and drain columns, carried on to the reach
        set xs {}
        for {set i 0} {$i <= $nf} {incr i} {
            set x [unit::snap [expr {$middle + ($i - $nf / 2.0) * $finger}]]
            lappend xs $x
            if {$i % 2 == 0} {set net $even} else {set net $odd}
            if {$side eq "s"} {
                if {$far > $y2} {row::rect metal1 [expr {$x - 0.115}] [expr {$y2 - 0.1}] [expr {$x + 0.115}] $far}
                lappend columns [list $net $x $y1 $far]
            } else {
                if {$far < $y1} {row::rect metal1 [expr {$x - 0.115}] $far [expr {$x + 0.115}] [expr {$y1 + 0.1}]}
                lappend columns [list $net $x $far $y2]
            }
        }

        # gate contacts, joined in metal1 to a neighbour on the same net
        for {set i 0} {$i < $nf} {incr i} {
            set x1 [expr {[lindex $xs $i] + 0.165}]
            set x2 [expr {[lindex $xs [expr {$i + 1}]] - 0.165}]
            lappend gates [list $gate $x1 $x2 $gatey]
            if {$previous ne "" && [lindex $previous 0] eq $gate} {
                row::rect metal1 [lindex $previous 1] [expr {$gatey - 0.115}] $x1 [expr {$gatey + 0.115}]
            }
            set previous [list $gate $x2]
        }

        # a gate on the net of its first column is tied to it in metal1
        if {$gate eq $even} {
            set x [lindex $xs 0]
            if {$side eq "s"} {
                row::rect metal1 [expr {$x - 0.115}] [expr {$gatey - 0.115}] [expr {$x + 0.3}] [expr {$edge + 0.1}]
            } else {
                row::rect metal1 [expr {$x - 0.115}] [expr {$edge - 0.1}] [expr {$x + 0.3}] [expr {$gatey + 0.115}]
            }
        }
    }
}

# Shared guard ring about the box x1 y1 x2 y2 (contact centre lines) for the devices of model:
# substrate taps for NMOS, n-well taps over a well of the whole area for PMOS. Its left and right
# sides carry metal1, so that the net's buses that cross them pick it up.
proc unit::ring {model x1 y1 x2 y2 net} {
    variable columns
    if {[string match p* $model]} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    box [row::grid [expr {($x1 + $x2) / 2.0}]] [row::grid [expr {($y1 + $y2) / 2.0}]] \
        [row::grid [expr {($x1 + $x2) / 2.0}]] [row::grid [expr {($y1 + $y2) / 2.0}]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sky130::ruleset $types]
    # The kit's ring leaves a fixed bounding box on the cell it is drawn in, here the block itself.
    property FIXED_BBOX {}
    foreach x [list $x1 $x2] {
        row::rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.4}] [expr {$x + 0.085}] [expr {$y2 - 0.4}]
        row::rect metal1 [expr {$x - 0.115}] [expr {$y1 + 0.34}] [expr {$x + 0.115}] [expr {$y2 - 0.34}]
        lappend columns [list $net $x [expr {$y1 + 0.34}] [expr {$y2 - 0.34}]]
    }
}

# Tap strip across a ring from x1 to x2 at y, since no diffusion may lie more than 15 um from a tap
proc unit::tap {model x1 x2 y} {
    if {[string match p* $model]} {set types {nsd nsc}} else {set types {psd psc}}
    lassign $types diffusion contact
    row::rect $diffusion $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    row::rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    row::rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# metal3 riser of a net at x, joining every bus of the net drawn after it
proc unit::riser {net x} {
    variable risers
    dict set risers $net [unit::snap $x]
}

# A metal2 bus of a net at y, with a via on every column of the net that it crosses and on every gate
# contact at that height, carried on to the net's riser.
proc unit::bus {net y} {
    variable columns
    variable gates
    variable risers
    variable buses
    set low 1e9
    set high -1e9
    foreach column $columns {
        lassign $column name x y1 y2
        if {$name ne $net || $y < $y1 + 0.25 || $y > $y2 - 0.25} continue
        row::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
        row::pad via1 $x $y 0.26
        row::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        set low [expr {min($low, $x - 0.13)}]
        set high [expr {max($high, $x + 0.13)}]
    }
    foreach contact $gates {
        lassign $contact name x1 x2 gatey
        if {$name ne $net || abs($y - $gatey) > 0.01} continue
        set x [unit::snap [expr {($x1 + $x2) / 2.0}]]
        row::rect metal1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
        row::pad via1 $x $y 0.26
        set low [expr {min($low, $x - 0.2)}]
        set high [expr {max($high, $x + 0.2)}]
    }
    if {$low > $high} {error "bus $net at $y meets no terminal"}
    if {[dict exists $risers $net]} {
        set x [dict get $risers $net]
        row::pad via2 $x $y 0.28
        row::pad metal3 $x $y 0.4
        set low [expr {min($low, $x - 0.2)}]
        set high [expr {max($high, $x + 0.2)}]
    }
    set high [expr {max($high, $low + 1.0)}]
    row::rect metal2 $low [expr {$y - 0.14}] $high [expr {$y + 0.14}]
    lappend buses [list $net $low $high $y]
}

# Risers drawn over their buses, ports labelled on a riser or else on a bus, positions written.
proc unit::finish {ports} {
    variable risers
    variable buses
    row::write_positions
    set spans {}
    foreach bus $buses {
        lassign $bus net low high y
        if {![dict exists $risers $net]} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] bottom top
            dict set spans $net [list [expr {min($bottom, $y)}] [expr {max($top, $y)}]]
        } else {
            dict set spans $net [list $y $y]
        }
    }
    dict for {net span} $spans {
        set x [dict get $risers $net]
        lassign $span bottom top
        row::rect metal3 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
    }
    set index 0
    foreach net $ports {
        incr index
        if {[dict exists $spans $net]} {
            set x [dict get $risers $net]
            set top [lindex [dict get $spans $net] 1]
            box [row::grid [expr {$x - 0.2}]] [row::grid [expr {$top - 0.2}]] [row::grid [expr {$x + 0.2}]] [row::grid [expr {$top + 0.2}]]
            label $net c metal3
        } else {
            set found 0
            foreach bus $buses {
                lassign $bus name low high y
                if {$name ne $net} continue
                box [row::grid $low] [row::grid [expr {$y - 0.14}]] [row::grid [expr {$low + 0.4}]] [row::grid [expr {$y + 0.14}]]
                label $net c metal2
                set found 1
                break
            }
            if {!$found} {error "port $net has no bus"}
        }
        port make $index
    }
}

# Resistor strings of equal high-resistance poly units, and MIM capacitors strapped to row tracks

namespace eval resistor {
    variable spacing 0.48
}

# A string of equal res_high_po units of width w side by side in one generated cell, hung from the
# row height, dummy units first and last in units. The kit's generator ignores its dummy option, so
# the dummies are units of their own with both ends tied to the guard ring in local interconnect.
# nodes runs along the string from the top of its first unit. Neighbouring units are joined in
# metal1 alternately at the bottom and the top, so every even node lies at the top. Each node in
# taps gets a strap to its row track, and an end node on bulk is joined to the dummy beside it.
# Returns the bounds, the heights of the top and bottom pads and the unit centres.
proc resistor::series {units w l nodes bulk taps} {
    variable spacing
    set count [llength $units]
    if {[llength $nodes] != $count - 1} {error "$count units need [expr {$count - 1}] nodes"}
    set size [string map {. p} [format %.2f $w]]
    set name [lindex $units 0]_STRING
    set bounds [row::generate $name sky130_fd_pr__res_high_po_$size [list w $w l $l nx $count snake 0 guard 1]]
    lassign $bounds left bottom right upper
    set middle [expr {($left + $right) / 2.0}]
    set centre [expr {($bottom + $upper) / 2.0}]

    # Pad and ring positions come from the generator's rules, so they are checked against the bounds.
    set pitch [expr {$w + $spacing}]
    set ringx [expr {($count - 1) * $pitch / 2.0 + $w / 2.0 + $spacing + 0.085}]
    set ringy [expr {$l / 2.0 + 2.08 + $spacing + 0.085}]
    if {abs(($right - $left) / 2.0 - $ringx - 0.21) > 0.1 || abs(($upper - $bottom) / 2.0 - $ringy - 0.21) > 0.1} {
        error "$name: unexpected unit geometry"
    }
    set top [expr {$centre + $l / 2.0 + 0.9975}]
    set foot [expr {$centre - $l / 2.0 - 0.9975}]
    set half [expr {$w / 2.0 - 0.05}]

    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$middle + ($i - ($count - 1) / 2.0) * $pitch}]
        lappend xs $x
        row::record [lindex $units $i] res_high_po_$size $w $l 1 $x $centre
    }

    # dummies tied to the ring at both ends
    foreach i [list 0 [expr {$count - 1}]] side {-1 1} {
        set x [lindex $xs $i]
        foreach y [list $top $foot] {
            row::rect li [expr {min($x, $middle + $side * $ringx)}] [expr {$y - 0.5}] \
                [expr {max($x, $middle + $side * $ringx)}] [expr {$y + 0.5}]
        }
    }

    # jumpers, node j between units j and j + 1 of the row, whose unit 0 is a dummy
    for {set j 1} {$j < $count - 2} {incr j} {
        if {$j % 2} {set y $foot} else {set y $top}
        row::rect metal1 [expr {[lindex $xs $j] - $half}] [expr {$y - 0.5}] [expr {[lindex $xs [expr {$j + 1}]] + $half}] [expr {$y + 0.5}]
    }
    set last [expr {[llength $nodes] - 1}]
    if {[lindex $nodes 0] eq $bulk} {
        row::rect metal1 [expr {[lindex $xs 0] - $half}] [expr {$top - 0.5}] [expr {[lindex $xs 1] + $half}] [expr {$top + 0.5}]
    }
    if {[lindex $nodes $last] eq $bulk} {
        if {$last % 2} {set y $foot} else {set y $top}
        row::rect metal1 [expr {[lindex $xs end-1] - $half}] [expr {$y - 0.5}] [expr {[lindex $xs end] + $half}] [expr {$y + 0.5}]
    }

    # straps on the taps, an end node on its own pad
    foreach net $taps {
        set j [lsearch -exact $nodes $net]
        if {$j < 0} {error "$net is no node of the string"}
        if {$j % 2} {set y $foot} else {set y $top}
        if {$j == 0} {
            set x [lindex $xs 1]
        } elseif {$j == $last} {
            set x [lindex $xs $last]
        } else {
            set x [expr {([lindex $xs $j] + [lindex $xs [expr {$j + 1}]]) / 2.0}]
        }
        row::lift $x $y metal1
        row::connect $net $x $y
    }

    set ::row::top [expr {max($::row::top, $upper)}]
    set ::row::cursor [expr {$right + $::row::gap}]
    return [list $bounds $top $foot $xs]
}

namespace eval plate {}

# A MIM capacitor with its bounds' top left corner at (x, top). Its bottom plate is left to the
# block's own metal3. Its top plate is contacted over coverage percent of its width, one strip down
# the middle when narrow (the generator's ccov). Magic's extraction counts metal4 over metal3 through
# the capm, which shields it in silicon, so a full contact adds about 84 aF/um2 that the chip lacks.
proc plate::place {name w l x top {coverage 100}} {
    box [row::grid $x] 0um [row::grid $x] 0um
    # The generator clips each side to 30 um, a limit of its own that no rule sets, so it is raised
    # to the size asked for.
    set limit [expr {max($w, $l, 30.0)}]
    set parameters [list w $w l $l wmax $limit lmax $limit ccov $coverage]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $parameters]
    select cell $name
    lassign [box values] left bottom right upper
    unit::shift $name [expr {$x - $left}] [expr {$top - $upper}]
    select cell $name
    set bounds [box values]
    select clear
    lassign $bounds left bottom right upper
    row::record $name cap_mim_m3_1 $w $l 1 [expr {$left + 0.2 + $w / 2.0}] [expr {($bottom + $upper) / 2.0}]
    set ::row::top [expr {max($::row::top, $upper)}]
    return $bounds
}

# The top plate's metal4 strap up to its net's track, over the plate's width or from x1 to x2
proc plate::strap {net bounds w {x1 {}} {x2 {}}} {
    lassign $bounds left bottom right upper
    if {$x1 eq ""} {
        set x1 [expr {$left + 0.395}]
        set x2 [expr {$left + $w - 0.395}]
    }
    lappend ::row::terminals [list $net [expr {($x1 + $x2) / 2.0}] $upper mim $x1 $x2]
}

# Matched resistors as separate units in one guard ring

namespace eval matched {}

# Equal res_high_po_0p35 units of length l side by side in one generated cell with one guard ring on
# bulk. Each unit is {name bottom top}, the nets of its two ends. An end on bulk is tied to the ring
# in metal1, and every other end climbs to a metal3 strap. The ring reaches its net through the
# first unit's top, so the first unit is a dummy.
proc matched::resistors {name l bulk units} {
    set count [llength $units]
    set ::row::cursor [expr {$::row::cursor + $::row::gap}]
    set bounds [row::generate $name sky130_fd_pr__res_high_po_0p35 [list l $l nx $count viagt 100 viagb 100]]
    lassign $bounds left bottom right upper

    # The unit pitch is the generator's, checked against the bounds.
    set step 0.83
    if {abs($right - $left - 2.01 - ($count - 1) * $step) > 0.006} {error "$name: unexpected unit pitch"}
    set middle [expr {($left + $right) / 2.0}]
    set ends [list [expr {$bottom + 1.9}] [expr {$upper - 1.9}]]
    set rings [list [expr {$bottom + 0.265}] [expr {$upper - 0.265}]]

    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $units $i] unit low high
        set x [row::centre [expr {$middle + ($i - ($count - 1) / 2.0) * $step}]]
        row::record $unit res_high_po_0p35 0.35 $l 1 $x [expr {($bottom + $upper) / 2.0}]
        foreach net [list $low $high] y $ends ring $rings {
            set y [row::centre $y]
            row::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
            if {$net eq $bulk} {
                row::rect metal1 [expr {$x - 0.16}] [expr {min($y, $ring) - 0.2}] [expr {$x + 0.16}] [expr {max($y, $ring) + 0.2}]
            } else {
                row::lift $x $y metal1
                row::connect $net $x $y
            }
        }
        if {$i == 0} {
            if {$high ne $bulk} {error "$name: the first unit's top must be on $bulk"}
            set ringy [row::centre [lindex $rings 1]]
            row::lift $x $ringy metal1
            row::connect $bulk $x $ringy
        }
    }
    set ::row::top [expr {max($::row::top, $upper)}]
    set ::row::cursor [expr {$right + $::row::gap}]
    return [list $left $bottom $right $upper]
}

# Mirrored copies

# Everything drawn in the box x1 y1 x2 y2 copied gap to its right and flipped left to right, with
# the terminals and recorded positions inside the box. Nets and device names are renamed through
# map, a dict of old and new names. Returns the mirror axis, which gap must put on the 10 nm grid
# so that the copied vias stay on it.
proc row::mirror {x1 y1 x2 y2 gap map} {
    variable terminals
    variable positions
    set axis [expr {$x2 + $gap / 2.0}]
    if {abs($axis - [row::centre $axis]) > 0.001} {error "mirror axis $axis is off the 10 nm grid"}
    box [row::grid $x1] [row::grid $y1] [row::grid $x2] [row::grid $y2]
    select area
    copy e [row::grid [expr {$x2 - $x1 + $gap}]]
    sideways
    select clear

    set inside {}
    foreach terminal $terminals {
        lassign $terminal net x y kind
        if {$kind ne "" || $x < $x1 || $x > $x2 || $y < $y1 || $y > $y2} continue
        if {[dict exists $map $net]} {set net [dict get $map $net]}
        lappend inside [list $net [row::centre [expr {2 * $axis - $x}]] $y]
    }
    lappend terminals {*}$inside
    set inside {}
    foreach entry $positions {
        lassign $entry name model w l nf x y
        if {$x < $x1 || $x > $x2 || $y < $y1 || $y > $y2} continue
        if {[dict exists $map $name]} {set name [dict get $map $name]}
        lappend inside [list $name $model $w $l $nf [format %.3f [expr {2 * $axis - $x}]] $y]
    }
    lappend positions {*}$inside
    return $axis
}
