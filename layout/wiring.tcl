# Row placement of the kit's device generators and straight-metal wiring, shared by the block scripts.
#
# Every device sits in one row with its own guard ring. Each terminal is lifted to a metal3 strap
# that runs straight up into the channel above the row, where every net has one metal4 track.
# Straps of one device sit at distinct x and devices never share x, so no two nets cross on a layer.

namespace eval row {
    variable cursor 0.0
    variable gap 1.8
    variable pitch 1.0
    variable terminals {}
    variable top 0.0
    variable order {}
}

proc row::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# a pad of side `size` on `layer`, centred
proc row::pad {layer x y size} {
    set half [expr {$size / 2.0}]
    row::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack from metal1 or metal2 up to metal3 at (x, y)
proc row::lift {x y from} {
    if {$from eq "metal1"} {
        row::rect metal1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
        row::pad via1 $x $y 0.26
    }
    row::pad metal2 $x $y 0.4
    row::pad via2 $x $y 0.28
    row::pad metal3 $x $y 0.4
}

# via1 on a 0.23 um source or drain column, widened along the column
proc row::column_via {x y} {
    row::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    row::pad via1 $x $y 0.26
    row::rect metal2 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
}

proc row::connect {net x y} {
    variable terminals
    lappend terminals [list $net $x $y]
}

proc row::generate {name model parameters} {
    variable cursor
    box [format %.3fum $cursor] 0um [format %.3fum $cursor] 0um
    set defaults [sky130::${model}_defaults]
    magic::gencell sky130::$model $name {*}[dict merge $defaults $parameters]
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

# A transistor of nf fingers, w each. Terminals: drain, gate, source and bulk nets.
proc row::mos {name model w l nf drain gate source bulk} {
    variable cursor
    variable gap
    variable pitch
    variable top

    # a single finger's source strap sits left of its ring
    if {$nf == 1} {set cursor [expr {$cursor + 0.7}]}
    set bounds [row::generate $name sky130_fd_pr__$model [list w $w l $l nf $nf topc 0 botc 1 viagt 100]]
    lassign $bounds left bottom right upper
    set centre [expr {($left + $right) / 2.0}]
    set finger [expr {$l + 0.29}]
    if {[string match p* $model]} {set lift 1.1} else {set lift 1.05}
    set diffusion [expr {$bottom + $lift}]
    set middle [expr {$diffusion + $w / 2.0}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$centre + ($i - $nf / 2.0) * $finger}]
    }

    # gate bar over every finger's contact, below the diffusion
    set gatey [expr {$diffusion - 0.3}]
    set first [expr {[lindex $columns 0] + $finger / 2.0}]
    set last [expr {[lindex $columns end] - $finger / 2.0}]
    row::rect metal1 [expr {$first - 0.1}] [expr {$diffusion - 0.39}] [expr {$last + 0.1}] [expr {$diffusion - 0.205}]

    # ring bar on top, from the generator's own contacts
    set ringy [expr {$upper - 0.265}]

    if {$nf == 1} {
        # source left, drain right, each by a metal2 stub to its strap
        set xs [expr {[lindex $columns 0] - 0.7}]
        set xd [expr {[lindex $columns 1] + 0.7}]
        set xg $first
        set xb [expr {$xd + $pitch}]
        row::column_via [lindex $columns 0] $middle
        row::rect metal2 [expr {$xs - 0.2}] [expr {$middle - 0.13}] [lindex $columns 0] [expr {$middle + 0.13}]
        row::column_via [lindex $columns 1] $middle
        row::rect metal2 [lindex $columns 1] [expr {$middle - 0.13}] [expr {$xd + 0.2}] [expr {$middle + 0.13}]
        row::lift $xs $middle metal2
        row::lift $xd $middle metal2
        set sourcey $middle
        set drainy $middle
        set slot_left [expr {$xs - 0.5}]
        set slot_right [expr {$xb + 0.5}]
    } else {
        # sources on even columns by an upper metal2 bar, drains on odd columns by a lower one
        if {$w < 1.0} {error "$name: fingers of $w um leave no room for two bars"}
        set sourcey [expr {$diffusion + 0.72 * $w}]
        set drainy [expr {$diffusion + 0.28 * $w}]
        set xg $first
        set xs [expr {$xg + $pitch}]
        set xd [expr {$xg + 2 * $pitch}]
        set xb [expr {$xg + 3 * $pitch}]
        set slot_left [expr {min($left, $xg - 0.5)}]
        set slot_right [expr {max($right, $xb + 0.5)}]
        for {set i 0} {$i <= $nf} {incr i} {
            set x [lindex $columns $i]
            if {$i % 2 == 0} {column_via $x $sourcey} else {column_via $x $drainy}
        }
        row::rect metal2 $slot_left [expr {$sourcey - 0.13}] $slot_right [expr {$sourcey + 0.13}]
        row::rect metal2 $slot_left [expr {$drainy - 0.13}] $slot_right [expr {$drainy + 0.13}]
        row::lift $xs $sourcey metal2
        row::lift $xd $drainy metal2
    }
    row::lift $xg $gatey metal1
    row::lift $xb $ringy metal1
    if {$xb + 0.2 > $right - 0.29} {
        # the ring bar runs on in metal1 to its strap
        row::rect metal1 [expr {$right - 0.5}] [expr {$upper - 0.38}] [expr {$xb + 0.2}] [expr {$upper - 0.15}]
    }

    row::connect $drain $xd $drainy
    row::connect $gate $xg $gatey
    row::connect $source $xs $sourcey
    row::connect $bulk $xb $ringy

    set top [expr {max($top, $upper)}]
    set cursor [expr {$slot_right + $gap}]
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

    set cursor [expr {$cursor + 0.7}]
    set bounds [row::generate $name sky130_fd_pr__res_high_po_0p35 [list l $l viagt 100]]
    lassign $bounds left bottom right upper
    set centre [expr {($left + $right) / 2.0}]
    set lowy [expr {$bottom + 1.9}]
    set highy [expr {$upper - 1.9}]
    set xa [expr {$centre - 1.2}]
    set xb [expr {$centre + 1.2}]
    set xr [expr {$xb + $pitch}]
    foreach {x y} [list $xa $lowy $xb $highy] {
        row::rect metal1 [expr {$centre - 0.125}] [expr {$y - 0.2}] [expr {$centre + 0.125}] [expr {$y + 0.2}]
        row::pad via1 $centre $y 0.26
        row::rect metal2 [expr {min($x, $centre) - 0.2}] [expr {$y - 0.13}] [expr {max($x, $centre) + 0.2}] [expr {$y + 0.13}]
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
        set y [expr {$top + 1.5 + $index * 0.9}]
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
            box [format %.3fum $low] [format %.3fum [expr {$y - 0.2}]] [format %.3fum [expr {$low + 0.4}]] [format %.3fum [expr {$y + 0.2}]]
            label $net c metal4
            port make [expr {$port + 1}]
        }
        incr index
    }
}
