# Device and wiring procedures for the drawn blocks

# convert um to the 5 nm internal grid
proc grid {value} {
    return [expr {int(round($value * 200))}]
}

# paint shapes given in um
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# stack vias with their metal pads
proc via12 {x y} {
    square m1 $x $y 0.32
    square via1 $x $y 0.26
    square m2 $x $y 0.32
}

proc via23 {x y} {
    square m2 $x $y 0.4
    square via2 $x $y 0.3
    square m3 $x $y 0.4
}

proc via34 {x y} {
    square m3 $x $y 0.5
    square via3 $x $y 0.4
    square m4 $x $y 0.5
}

proc tap_via {x y} {
    square viali $x $y 0.17
    via12 $x $y
}

# build finger lists
proc repeat {count args} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result {*}$args
    }
    return $result
}

# Each unit is two fingers around one drain column, with the source
# column shared between units. Dummies are fingers with every terminal
# on the source net, which LVS drops.
proc pairs {source units {dummies 0}} {
    set gates {}
    set columns [list $source]
    foreach {gate drain} $units {
        lappend gates $gate $gate
        lappend columns $drain $source
    }
    if {$dummies} {
        set gates [list $source {*}$gates $source]
        set columns [list $source {*}$columns $source]
    }
    return [list $gates $columns]
}

# describe device groups
proc mos {type name w l fingers body} {
    lassign $fingers gates columns
    return [list mos $type $name $w $l $gates $columns $body]
}

proc res {name l tops bottoms} {
    return [list res $name $l $tops $bottoms vss]
}

proc cap {name side top bottom} {
    return [list cap $name $side $top $bottom]
}

# return half width and half height of a group
proc extent {group} {
    switch [lindex $group 0] {
        mos {
            lassign $group kind type name w l gates
            set xend [expr {[llength $gates] * ($l + 0.29) / 2.0}]
            return [list [expr {$xend + 1.2}] [expr {$w / 2.0 + 1.35}]]
        }
        res {
            lassign $group kind name l tops
            return [list [expr {[llength $tops] * 0.415 + 0.6}] [expr {$l / 2.0 + 3.0}]]
        }
        cap {
            lassign $group kind name side
            return [list [expr {$side / 2.0 + 1.2}] [expr {$side / 2.0 + 2.2}]]
        }
    }
}

# list the nets reached from above and from below
proc sides {group} {
    switch [lindex $group 0] {
        mos {
            lassign $group kind type name w l gates columns body
            return [list [list {*}$columns $body] $gates]
        }
        res {
            lassign $group kind name l tops bottoms body
            return [list [list {*}$tops $body] $bottoms]
        }
        cap {
            lassign $group kind name side top bottom
            return [list [list $top] [list $bottom]]
        }
    }
}

# Draw one group centred at x, y and return its connections as
# {up|down net x y}, each already carried to metal2. The contact, pad and
# ring offsets were read from the kit generator's output and hold for every
# w, l and nf used here.
proc place {group x y} {
    set links {}
    switch [lindex $group 0] {
        mos {
            lassign $group kind type name w l gates columns body
            set cell sky130_fd_pr__${type}fet_g5v0d10v5
            set nf [llength $gates]
            set pitch [expr {$l + 0.29}]
            set xend [expr {$nf * $pitch / 2.0}]
            if {$type eq "n"} {
                lassign {0.215 0.095 0.81} below above ring
            } else {
                lassign {0.24 0.12 0.835} below above ring
            }
            set p [sky130::${cell}_defaults]
            dict set p w $w
            dict set p l $l
            dict set p nf $nf
            dict set p topc 0
            set ring_x [expr {$xend + 0.67}]
            set ring_y [expr {$w / 2.0 + $ring}]
            box values [grid [expr {$x - $ring_x}]] [grid [expr {$y - $ring_y}]] \
                [grid [expr {$x - $ring_x}]] [grid [expr {$y - $ring_y}]]
            magic::gencell sky130::$cell $name {*}$p

            # strap source and drain columns to metal2
            set bottom [expr {$y - $w / 2.0 + $below}]
            set top [expr {$y + $w / 2.0 + $above}]
            set column_x [expr {$x - $xend}]
            foreach net $columns {
                rect m1 [expr {$column_x - 0.16}] [expr {$bottom - 0.03}] [expr {$column_x + 0.16}] [expr {$top + 0.03}]
                rect via1 [expr {$column_x - 0.13}] $bottom [expr {$column_x + 0.13}] $top
                rect m2 [expr {$column_x - 0.16}] [expr {$bottom - 0.03}] [expr {$column_x + 0.16}] [expr {$top + 0.03}]
                lappend links [list up $net $column_x $top]
                set column_x [expr {$column_x + $pitch}]
            }

            # take each gate down from its contact below the finger
            set gate_x [expr {$x - $xend + $pitch / 2.0}]
            set gate_y [expr {$y - $w / 2.0 - 0.16}]
            foreach net $gates {
                via12 $gate_x $gate_y
                lappend links [list down $net $gate_x $gate_y]
                set gate_x [expr {$gate_x + $pitch}]
            }

            # tie the ring at its top left corner
            tap_via [expr {$x - $ring_x}] [expr {$y + $ring_y}]
            lappend links [list up $body [expr {$x - $ring_x}] [expr {$y + $ring_y}]]
        }
        res {
            lassign $group kind name l tops bottoms body
            set nx [llength $tops]
            set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
            dict set p l $l
            dict set p nx $nx
            set ring_x [expr {$nx * 0.415 + 0.325}]
            set ring_y [expr {$l / 2.0 + 2.645}]
            box values [grid [expr {$x - $ring_x}]] [grid [expr {$y - $ring_y}]] \
                [grid [expr {$x - $ring_x}]] [grid [expr {$y - $ring_y}]]
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$p

            # take each end to metal2
            set end_x [expr {$x - ($nx - 1) * 0.415}]
            foreach top $tops bottom $bottoms {
                via12 $end_x [expr {$y + $l / 2.0 + 1.0}]
                via12 $end_x [expr {$y - $l / 2.0 - 1.0}]
                lappend links [list up $top $end_x [expr {$y + $l / 2.0 + 1.0}]]
                lappend links [list down $bottom $end_x [expr {$y - $l / 2.0 - 1.0}]]
                set end_x [expr {$end_x + 0.83}]
            }
            tap_via [expr {$x - $ring_x}] [expr {$y + $ring_y}]
            lappend links [list up $body [expr {$x - $ring_x}] [expr {$y + $ring_y}]]
        }
        cap {
            lassign $group kind name side top bottom
            set h [expr {$side / 2.0}]
            set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
            dict set p w $side
            dict set p l $side
            box values [grid [expr {$x - $h - 0.93}]] [grid [expr {$y - $h - 0.2}]] \
                [grid [expr {$x - $h - 0.93}]] [grid [expr {$y - $h - 0.2}]]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p

            # bring the top plate up to a metal3 island
            set tab_x [expr {$x - $h + 1.0}]
            rect m4 [expr {$tab_x - 0.25}] [expr {$y + $h - 0.6}] [expr {$tab_x + 0.25}] [expr {$y + $h + 2.05}]
            via34 $tab_x [expr {$y + $h + 1.8}]
            via23 $tab_x [expr {$y + $h + 1.8}]
            lappend links [list up $top $tab_x [expr {$y + $h + 1.8}]]

            # bring the bottom plate down on a metal3 tab
            set tab_x [expr {$x - $h - 0.63}]
            rect m3 [expr {$tab_x - 0.3}] [expr {$y - $h - 1.2}] [expr {$tab_x + 0.3}] [expr {$y - $h}]
            via23 $tab_x [expr {$y - $h - 0.8}]
            lappend links [list down $bottom $tab_x [expr {$y - $h - 0.8}]]
        }
    }
    return $links
}
