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

# One metal4 track a net above the row, metal3 straps up from every terminal, ports labelled.
proc row::finish {ports} {
    variable terminals
    variable top
    variable order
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
        row::rect metal4 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
        set port [lsearch -exact $ports $net]
        if {$port >= 0} {
            box [row::grid $low] [row::grid [expr {$y - 0.2}]] [row::grid [expr {$low + 0.4}]] [row::grid [expr {$y + 0.2}]]
            label $net c metal4
            port make [expr {$port + 1}]
        }
        incr index
    }
}
