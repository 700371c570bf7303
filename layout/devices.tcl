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

# Level procedures: the drawn OTA core with a column of wires beside it, and
# rows of network devices joined through metal3 channels

# paint a metal3 run along x or y, or a metal4 run along x
proc run3 {x1 y1 x2 y2} {
    rect m3 [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc run4 {y x1 x2} {
    rect m4 [expr {min($x1, $x2) - 0.21}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.21}] [expr {$y + 0.2}]
}

# a via3 that fits on a 0.4 um metal3 track
proc via3_small {x y} {
    square m3 $x $y 0.4
    square via3 $x $y 0.32
    square m4 $x $y 0.42
}

# centre of a label of a loaded cell, in um
proc label_point {name} {
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
}

# half height of the tallest group of a row
proc row_half {groups} {
    set half 0
    foreach group $groups {
        set half [expr {max($half, [lindex [extent $group] 1])}]
    }
    return $half
}

# Place groups left to right from x with their centres on y. Returns the
# links of every group and the right end of the row.
proc place_row {groups x y gap} {
    set links {}
    foreach group $groups {
        set hx [lindex [extent $group] 0]
        set x [expr {$x + $hx}]
        lappend links {*}[place $group $x $y]
        set x [expr {$x + $hx + $gap}]
    }
    return [list $links [expr {$x - $gap}]]
}

# Run the stubs of one side of a channel to its tracks. tracks maps a net to
# the y of its tracks there. A stub ends at the farthest track of its net, or
# at the y given for its net in reach, with a via at each track of its own.
# Returns a dict from net to the stub x positions.
proc channel_stubs {links side tracks {reach {}}} {
    set xs [dict create]
    foreach link $links {
        lassign $link link_side net x y
        if {$link_side ne $side} continue
        if {![dict exists $tracks $net]} {
            error "no track for $net in the channel $side of y = $y"
        }
        set own [dict get $tracks $net]
        set far [expr {$side eq "up" ? [tcl::mathfunc::max {*}$own] : [tcl::mathfunc::min {*}$own]}]
        if {[dict exists $reach $net]} {
            set far [dict get $reach $net]
        }
        if {$side eq "up"} {
            rect m2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$far + 0.2}]
        } else {
            rect m2 [expr {$x - 0.16}] [expr {$far - 0.2}] [expr {$x + 0.16}] $y
        }
        foreach track_y $own {
            via23 $x $track_y
        }
        dict lappend xs $net $x
    }
    return $xs
}

# Draw the tracks of a channel from each net's start x (or its first stub) to
# its last stub, or to the x given in ends
proc channel_tracks {tracks xs starts {ends {}}} {
    dict for {net ys} $tracks {
        set points {}
        if {[dict exists $xs $net]} {
            set points [dict get $xs $net]
        }
        if {[dict exists $starts $net]} {
            lappend points [dict get $starts $net]
        }
        if {[dict exists $ends $net]} {
            lappend points [dict get $ends $net]
        }
        if {[llength $points] == 0} continue
        set lo [tcl::mathfunc::min {*}$points]
        set hi [expr {max([tcl::mathfunc::max {*}$points], $lo + 0.6)}]
        foreach y $ys {
            run3 $lo $y $hi $y
        }
    }
}

# The NMOS and PMOS of one transmission gate, in the order met from the
# left; a mirrored gate puts its PMOS first and its b side outward
proc tgate_groups {name a b en en_b {mirrored 0}} {
    if {$mirrored} {
        return [list [mos p ${name}_p 15 0.5 [list [list $en_b $en_b] [list $a $b $a]] vdda] \
                    [mos n ${name}_n 10 0.5 [list $en [list $b $a]] vss]]
    }
    return [list [mos n ${name}_n 10 0.5 [list $en [list $a $b]] vss] \
                [mos p ${name}_p 15 0.5 [list [list $en_b $en_b] [list $a $b $a]] vdda]]
}

# The capacitor row of a level: the top-plate switch of tpn, the units with
# their {top bottom} plates from left to right, and the top-plate switch of
# tpp mirrored
proc capacitor_row {side plates en en_b} {
    set groups [tgate_groups xstopp vcm tpn $en $en_b]
    set index 0
    foreach pair $plates {
        lassign $pair top bottom
        lappend groups [cap xcu[incr index] $side $top $bottom]
    }
    return [list {*}$groups {*}[tgate_groups xstopn vcm tpp $en $en_b 1]]
}

# The switch row of a level: the positive side's gates {name a b en en_b}
# from the left, the centre gate, then the negative side's in mirror order,
# named with n for the final p and with the nets of swaps exchanged
proc mirrored_switches {gates centre swaps} {
    set groups {}
    foreach gate $gates {
        lappend groups {*}[tgate_groups {*}$gate]
    }
    lappend groups {*}[tgate_groups {*}$centre]
    foreach gate [lreverse $gates] {
        lassign $gate name a b en en_b
        set name "[string range $name 0 end-1]n"
        foreach net {a b} {
            if {[dict exists $swaps [set $net]]} {
                set $net [dict get $swaps [set $net]]
            }
        }
        lappend groups {*}[tgate_groups $name $a $b $en $en_b 1]
    }
    return $groups
}

# give each net of a list a track, one pitch apart from y in direction step
proc stack_tracks {nets y step {tracks {}}} {
    foreach net $nets {
        dict lappend tracks $net $y
        set y [expr {$y + $step}]
    }
    return $tracks
}

# Bring OTA ports out to the right on metal4, each on its own track's y.
# exits maps a port to the x where its run ends. With via 1 the run drops
# onto the metal3 below its end; otherwise it only overlaps it, so that the
# level above joins the two nets there with one via.
proc ota_exits {points start exits} {
    foreach {port end via} $exits {
        lassign [dict get $points $port] x y
        via3_small $x $y
        run4 $y [expr {min($x, $start)}] $end
        if {$via} {
            via3_small $end $y
        }
    }
}

# label a net on metal at a point of the top cell
proc mark {net x y layer} {
    box values [grid [expr {$x - 0.2}]] [grid [expr {$y - 0.2}]] [grid [expr {$x + 0.2}]] [grid [expr {$y + 0.2}]]
    label $net c $layer
}

# Draw a level: the OTA core at the origin, a column of metal3 wires at its
# right edge, and the network to the right of it in two rows. The
# capacitor row (caps) faces the summing channel above it and the middle
# channel below it; the switch row faces the middle channel above and the
# gate channel below. middle_down and middle_up list the middle channel's
# nets met from above and from below, top first, and shared those met from
# both. reset names the level's nets on the core's rst and rst_b.
proc draw_level {name caps switches middle_down middle_up shared gates reset ports gds_path {caps_gap 1.2}} {
    drc off
    units internal
    snap internal
    gds read build/gds/ota.gds

    # read the core's port and probe labels
    load ota
    select top cell
    set points [dict create]
    foreach net {inp inn outp outn senp senn cmo cmi rst rst_b vcm vsw ib vdda vss sx} {
        dict set points $net [label_point $net]
    }
    lassign $reset rst rst_b

    load $name
    box values 0 0 0 0
    getcell ota child 0 0 parent 0 0
    identify xota
    set ota_right [expr {[lindex [box values] 2] / 200.0}]

    # Columns of metal3 beside the core, left to right. Core ports cross
    # them on metal4 at their own y, and so do the network's tracks that
    # join them.
    set column [dict create]
    set x [expr {$ota_right + 2.5}]
    foreach net [list cmo outn outp vss vcm vdda $rst $rst_b] {
        dict set column $net $x
        set x [expr {$x + 1.2}]
    }
    set net_left [expr {$x + 0.8}]

    # The summing nodes leave the core on the y of its input tracks, and the
    # network's summing tracks take the same y, so that both runs are straight
    lassign [dict get $points inp] inp_x inp_y
    lassign [dict get $points inn] inn_x inn_y
    set summing_x [expr {min($inp_x, $inn_x)}]

    # Summing channel: each summing track between VSS shields. The shields
    # of the core's input tracks are 1.4 um away, and the network's take the
    # same y.
    set shield_low [expr {$inp_y - 1.4}]
    set shield_mid [expr {($inp_y + $inn_y) / 2.0}]
    set shield_high [expr {$inn_y + 1.4}]
    set top_tracks [dict create vss [list $shield_low $shield_mid $shield_high] tpp $inp_y tpn $inn_y]
    set top_tracks [stack_tracks {vcm vdda} [expr {$shield_high + 1.4}] 1.4 $top_tracks]

    # stack rows and channels downwards from the summing channel
    set caps_half [row_half $caps]
    set caps_y [expr {$shield_low - 1.4 - $caps_half}]
    set caps_bottom [expr {$caps_y - $caps_half}]
    set middle_tracks [stack_tracks $middle_down [expr {$caps_bottom - 1.4}] -0.7]
    set middle_low [expr {$caps_bottom - 1.4 - 0.7 * [llength $middle_down]}]
    set up_tracks [stack_tracks $middle_up $middle_low -0.7]
    set switches_half [row_half $switches]
    set switches_y [expr {$middle_low - 0.7 * ([llength $middle_up] - 1) - 1.4 - $switches_half}]
    set gate_tracks [stack_tracks $gates [expr {$switches_y - $switches_half - 1.4}] -0.7]

    # place the rows
    set row_x [expr {$net_left + 1.0 + 0.8 * [llength $shared]}]
    puts "$name: capacitor row at y = [format %.2f $caps_y], switch row at y = [format %.2f $switches_y]"
    lassign [place_row $caps $row_x $caps_y $caps_gap] caps_links caps_right
    lassign [place_row $switches $row_x $switches_y 2.5] switch_links switch_right

    # Summing stubs all run to the upper summing track, and both summing
    # tracks run the whole row, so that each node meets the same stubs and
    # length
    set reach [dict create tpp $inn_y tpn $inn_y]
    set top_xs [channel_stubs $caps_links up $top_tracks $reach]
    set summing_end [tcl::mathfunc::max {*}[dict get $top_xs tpp] {*}[dict get $top_xs tpn]]
    channel_tracks $top_tracks $top_xs [dict create vss $net_left tpp $net_left tpn $net_left vcm $net_left vdda $net_left] \
        [dict create tpp $summing_end tpn $summing_end vss $summing_end]

    # Middle channel: capacitor bottoms and top-plate gates from above,
    # switch nets from below. A net met from both sides has a track on each,
    # joined by a metal2 jumper at the left end.
    set upper [channel_stubs $caps_links down $middle_tracks]
    set lower [channel_stubs $switch_links up $up_tracks]
    set starts [dict create]
    foreach net [list {*}$middle_down {*}$middle_up] {
        if {$net ni $shared} {
            dict set starts $net $net_left
        }
    }
    set jumper_x [expr {$net_left + 0.4}]
    foreach net $shared {
        dict set starts $net $jumper_x
        set y1 [dict get $middle_tracks $net]
        set y2 [dict get $up_tracks $net]
        rect m2 [expr {$jumper_x - 0.16}] [expr {$y2 - 0.2}] [expr {$jumper_x + 0.16}] [expr {$y1 + 0.2}]
        via23 $jumper_x $y1
        via23 $jumper_x $y2
        channel_tracks [dict create $net $y1] $upper $starts
        channel_tracks [dict create $net $y2] $lower $starts
        set jumper_x [expr {$jumper_x + 0.8}]
    }
    dict set starts vss $net_left
    channel_tracks [dict remove $middle_tracks {*}$shared] $upper $starts
    channel_tracks [dict remove $up_tracks {*}[lsearch -all -inline -not $shared vss]] $lower $starts

    # gate channel below the switches
    set gate_xs [channel_stubs $switch_links down $gate_tracks]
    set gate_starts [dict create]
    dict for {net ys} $gate_tracks {
        dict set gate_starts $net $net_left
    }
    channel_tracks $gate_tracks $gate_xs $gate_starts

    # Bring the core's ports out. Outputs, CMFB output and summing nodes end
    # over the metal3 of the net that the level above joins them to.
    set edge [expr {$ota_right + 1.0}]
    ota_exits $points 1e9 [list \
        cmo [dict get $column cmo] 1 \
        cmi [dict get $column cmo] 0 \
        vss [dict get $column vss] 1 \
        vcm [dict get $column vcm] 1 \
        rst [dict get $column $rst] 1 \
        rst_b [dict get $column $rst_b] 1 \
        vsw $edge 0 \
        ib $edge 0 \
        vdda [dict get $column vdda] 1]
    ota_exits $points $summing_x [list inp $net_left 0 inn $net_left 0]

    # Start the shorter of each pair of output runs further left, so that
    # both sides carry the same length of metal4
    foreach {positive negative via} {outp outn 0 senp senn 1} {
        set reach_p [expr {[dict get $column outp] - [lindex [dict get $points $positive] 0]}]
        set reach_n [expr {[dict get $column outn] - [lindex [dict get $points $negative] 0]}]
        set reach [expr {max($reach_p, $reach_n)}]
        ota_exits $points [expr {[dict get $column outp] - $reach}] [list $positive [dict get $column outp] $via]
        ota_exits $points [expr {[dict get $column outn] - $reach}] [list $negative [dict get $column outn] $via]
    }

    # Shield the summing runs on metal4 from the core to the network, tied
    # to the core's input shields and to the VSS column
    foreach y [list $shield_low $shield_mid $shield_high] {
        run4 $y [expr {$summing_x - 1.0}] $net_left
        via3_small [dict get $column vss] $y
        via3_small $net_left $y
    }
    foreach y [list $shield_low $shield_high] {
        via3_small [expr {$summing_x + 0.7}] $y
    }

    # draw the columns
    set ends [dict create \
        cmo [list [dict get $points cmo] [dict get $points cmi]] \
        outp [list [dict get $points outp] [dict get $points senp]] \
        outn [list [dict get $points outn] [dict get $points senn]] \
        vss [list [dict get $points vss] [list 0 $shield_high]] \
        vcm [list [dict get $points vcm] [list 0 [dict get $up_tracks vcm]]] \
        vdda [list [dict get $points vdda] [list 0 [dict get $up_tracks vdda]]] \
        $rst [list [dict get $points rst] [list 0 [dict get $gate_tracks $rst]]] \
        $rst_b [list [dict get $points rst_b] [list 0 [dict get $gate_tracks $rst_b]]]]
    set joins [list \
        vcm [dict get $top_tracks vcm] vdda [dict get $top_tracks vdda] \
        vss [dict get $up_tracks vss] vdda [dict get $up_tracks vdda] vcm [dict get $up_tracks vcm] \
        outp [dict get $up_tracks outp] outn [dict get $up_tracks outn] \
        $rst [dict get $gate_tracks $rst] $rst_b [dict get $gate_tracks $rst_b]]
    dict for {net pair} $ends {
        set ys [list [lindex $pair 0 1] [lindex $pair 1 1]]
        foreach {join y} $joins {
            if {$join eq $net} {
                lappend ys $y
            }
        }
        set x [dict get $column $net]
        run3 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    }

    # lengthen the shorter output column at its foot to match the other
    set span_p [expr {[lindex [dict get $points senp] 1] - [lindex [dict get $points outp] 1]}]
    set span_n [expr {[lindex [dict get $points senn] 1] - [lindex [dict get $points outn] 1]}]
    foreach {net span other} [list outp $span_p $span_n outn $span_n $span_p] {
        if {$span < $other} {
            set foot [lindex [dict get $points $net] 1]
            set x [dict get $column $net]
            run3 $x [expr {$foot - ($other - $span)}] $x $foot
        }
    }

    # Join the network's tracks to the columns on metal4. Such a run must
    # keep clear of every core run that reaches past its column.
    set core_runs [list outp outp oan outn cmi cmo vss vss cmo cmo]
    foreach {net y} $joins {
        foreach {port end} $core_runs {
            set core_y [lindex [dict get $points [expr {$port eq "oan" ? "outn" : $port}]] 1]
            if {abs($core_y - $y) < 0.75 && [dict get $column $end] >= [dict get $column $net]} {
                error "$name: the $net run at y = $y meets the core's $port run at y = $core_y"
            }
        }
        run4 $y [dict get $column $net] $net_left
        via3_small [dict get $column $net] $y
        via3_small $net_left $y
    }

    # label the ports on metal in the top cell, in the schematic's order
    set fixed [dict create \
        outp [list [dict get $column outp] [lindex [dict get $points outp] 1] m3] \
        outn [list [dict get $column outn] [lindex [dict get $points outn] 1] m3] \
        oap [list [dict get $column outp] [lindex [dict get $points outp] 1] m4] \
        oan [list [dict get $column outn] [lindex [dict get $points outn] 1] m4] \
        tpp [list $net_left $inp_y m3] \
        tpn [list $net_left $inn_y m3] \
        gp [list $net_left $inp_y m4] \
        gn [list $net_left $inn_y m4] \
        cmo [list [dict get $column cmo] [lindex [dict get $points cmi] 1] m3] \
        cmi [list [dict get $column cmo] [lindex [dict get $points cmi] 1] m4] \
        vcm [list [dict get $column vcm] [lindex [dict get $points vcm] 1] m4] \
        vsw [list $edge [lindex [dict get $points vsw] 1] m4] \
        ib [list $edge [lindex [dict get $points ib] 1] m4] \
        vdda [list [dict get $column vdda] [lindex [dict get $points vdda] 1] m4] \
        vss [list [dict get $column vss] [lindex [dict get $points vss] 1] m4]]
    set index 0
    foreach net $ports {
        if {[dict exists $fixed $net]} {
            mark $net {*}[dict get $fixed $net]
        } elseif {[dict exists $middle_tracks $net]} {
            mark $net $net_left [dict get $middle_tracks $net] m3
        } elseif {[dict exists $up_tracks $net]} {
            mark $net $net_left [dict get $up_tracks $net] m3
        } else {
            mark $net $net_left [dict get $gate_tracks $net] m3
        }
        port make [incr index]
    }

    # label the core's CM sense node, which the loop benches tie to the outputs
    lassign [dict get $points sx] x y
    via3_small $x $y
    square m4 $x $y 0.5
    mark xota_sx $x $y m4

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "$name: [format %.1f [expr {($x2 - $x1) / 200.0}]] x [format %.1f [expr {($y2 - $y1) / 200.0}]] um"
    drc on
    drc catchup
    drc check
    drc catchup
    puts "$name: [drc list count total] DRC errors in Magic"
    gds write $gds_path
    puts "$name: wrote $gds_path"
}
