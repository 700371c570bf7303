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

# a metal3 to metal4 via no wider than a track
proc via34_track {x y} {
    square m3 $x $y 0.4
    square via3 $x $y 0.32
    square m4 $x $y 0.4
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

# Describe device groups. A group's ring is tied at its top left corner,
# or at the right or both corners, for groups drawn as mirror images.
proc mos {type name w l fingers body {tie left}} {
    lassign $fingers gates columns
    set group [list mos $type $name $w $l $gates $columns $body]
    return [expr {$tie eq "left" ? $group : [list {*}$group $tie]}]
}

proc res {name l tops bottoms} {
    return [resistor $name 0.35 $l $tops $bottoms]
}

# res_high_po pieces side by side, of any kit width
proc resistor {name w l tops bottoms {tie left}} {
    set group [list resistor $name $w $l $tops $bottoms vss]
    return [expr {$tie eq "left" ? $group : [list {*}$group $tie]}]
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
        cap {
            lassign $group kind name side
            return [list [expr {$side / 2.0 + 1.2}] [expr {$side / 2.0 + 2.2}]]
        }
        resistor {
            lassign $group kind name w l tops
            set pitch [expr {$w + 0.48}]
            set ring_x [expr {([llength $tops] - 1) * $pitch / 2.0 + $w / 2.0 + 0.565}]
            return [list [expr {$ring_x + 0.275}] [expr {$l / 2.0 + 3.0}]]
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
        cap {
            lassign $group kind name side top bottom
            return [list [list $top] [list $bottom]]
        }
        resistor {
            lassign $group kind name w l tops bottoms body
            return [list [list {*}$tops $body] $bottoms]
        }
    }
}

# corners of a ring's ties, -1 on the left and 1 on the right
proc ring_ties {tie} {
    return [dict get {left -1 {} -1 right 1 both {-1 1}} $tie]
}

# Draw one group centred at x, y and return its connections as
# {up|down net x y}, each already carried to metal2. The contact, pad and
# ring offsets were read from the kit generator's output and hold for every
# w, l and nf used here.
proc place {group x y} {
    set links {}
    switch [lindex $group 0] {
        mos {
            lassign $group kind type name w l gates columns body tie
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

            # tie the ring at its top left corner, or where the group asks
            foreach corner [ring_ties $tie] {
                tap_via [expr {$x + $corner * $ring_x}] [expr {$y + $ring_y}]
                lappend links [list up $body [expr {$x + $corner * $ring_x}] [expr {$y + $ring_y}]]
            }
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
        resistor {
            lassign $group kind name w l tops bottoms body tie
            set nx [llength $tops]
            set cell sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
            set p [sky130::${cell}_defaults]
            dict set p l $l
            dict set p nx $nx
            set pitch [expr {$w + 0.48}]
            set ring_x [expr {($nx - 1) * $pitch / 2.0 + $w / 2.0 + 0.565}]
            set ring_y [expr {$l / 2.0 + 2.645}]
            box values [grid [expr {$x - $ring_x}]] [grid [expr {$y - $ring_y}]] \
                [grid [expr {$x - $ring_x}]] [grid [expr {$y - $ring_y}]]
            magic::gencell sky130::$cell $name {*}$p

            # take each end to metal2
            set end_x [expr {$x - ($nx - 1) * $pitch / 2.0}]
            foreach top $tops bottom $bottoms {
                via12 $end_x [expr {$y + $l / 2.0 + 1.0}]
                via12 $end_x [expr {$y - $l / 2.0 - 1.0}]
                lappend links [list up $top $end_x [expr {$y + $l / 2.0 + 1.0}]]
                lappend links [list down $bottom $end_x [expr {$y - $l / 2.0 - 1.0}]]
                set end_x [expr {$end_x + $pitch}]
            }
            foreach corner [ring_ties $tie] {
                tap_via [expr {$x + $corner * $ring_x}] [expr {$y + $ring_y}]
                lappend links [list up $body [expr {$x + $corner * $ring_x}] [expr {$y + $ring_y}]]
            }
        }
    }
    return $links
}

# Place rows of groups centred on x = 0, bottom row first, and wire them.
# Each channel between rows has a lower band of metal3 tracks for the links
# from the row below and an upper band for the links from the row above, one
# track per net and band, so stubs from the two rows never meet. A net with
# more than one track joins them through a metal4 riser over the rows, and
# the wide nets (the supplies) through metal2 risers at both edges.
#
# Twins are pairs of nets that must carry the same wire. Each band lists its
# tracks from its row outwards: quiet nets first, so that their stubs cross
# no other track, then the other nets, then the twins nested one pair inside
# the next, so that every twin has its partner's neighbours. The first pair
# of the list sits innermost, side by side. Twins' tracks span the same
# length, and each of their stubs runs on to the farther of the two tracks.
# Quiet nets keep two free pitches on either side, apart twins one. Returns
# the cell's left, bottom, right and top edges.
proc draw_rows {block rows settings} {
    set gap 2.5
    set pitch 0.7
    foreach name {wide quiet apart ports probes} {
        set $name [dict get $settings $name]
    }
    set twins [dict get $settings twins]
    set partner [dict create]
    foreach {first second} $twins {
        dict set partner $first $second
        dict set partner $second $first
    }

    # collect each row's groups, centres and links
    set placed {}
    set halves {}
    set bands [dict create]
    set edge 0
    set count [llength $rows]
    for {set r 0} {$r < $count} {incr r} {
        set row [lindex $rows $r]
        set span [expr {-$gap}]
        foreach group $row {
            set span [expr {$span + 2 * [lindex [extent $group] 0] + $gap}]
        }
        set x [expr {-$span / 2.0}]
        set edge [expr {max($edge, $span / 2.0)}]
        set heights {0}
        set groups {}
        foreach group $row {
            lassign [extent $group] hx hy
            lappend heights $hy
            lappend groups [list $group [expr {$x + $hx}]]
            set x [expr {$x + 2 * $hx + $gap}]
            lassign [sides $group] above below
            foreach net $above { band_add bands [expr {$r + 1}] up $net }
            foreach net $below { band_add bands $r down $net }
        }
        lappend placed $groups
        lappend halves [tcl::mathfunc::max {*}$heights]
    }

    # stack the bands' tracks and the rows
    set track_y [dict create]
    set row_y {}
    set y 0
    for {set c 0} {$c <= $count} {incr c} {
        set ty [expr {$y + 0.6}]
        foreach side {up down} {
            set nets [expr {[dict exists $bands "$c $side"] ? [dict get $bands "$c $side"] : {}}]
            set pairs {}
            foreach {first second} $twins {
                if {$first in $nets && $second in $nets} {
                    lappend pairs [list $first $second]
                }
            }
            set paired [concat {*}$pairs]
            set quiet_singles {}
            set singles {}
            foreach net $nets {
                if {$net in $paired} continue
                if {$net in $quiet} { lappend quiet_singles $net } else { lappend singles $net }
            }

            # list slots from the row outwards: {net room_before room_after}
            set slots {}
            foreach net [list {*}$quiet_singles {*}$singles] {
                set room [expr {$net in $quiet ? 2 : 0}]
                lappend slots [list $net $room $room]
            }
            set nest {}
            foreach pair [lreverse $pairs] {
                lappend nest [lindex $pair 0]
            }
            foreach pair $pairs {
                lappend nest [lindex $pair 1]
            }
            foreach net $nest {
                set room [expr {$net in $quiet ? 2 : ($net in $apart ? 1 : 0)}]
                lappend slots [list $net $room $room]
            }
            if {$side eq "down"} {
                set slots [lreverse [lmap slot $slots {lassign $slot net before after; list $net $after $before}]]
            }
            foreach slot $slots {
                lassign $slot net before after
                set width [expr {($net in $wide ? 2 : 1) * $pitch}]
                set ty [expr {$ty + $before * $pitch}]
                dict set track_y "$c $side $net" [expr {$ty + ($width - $pitch) / 2.0}]
                set ty [expr {$ty + $width + $after * $pitch}]
            }
        }
        set y [expr {$ty + 0.3}]
        if {$c == $count} break
        lappend row_y [expr {$y + 0.8 + [lindex $halves $c]}]
        set y [expr {[lindex $row_y end] + [lindex $halves $c] + 0.8}]
    }
    set top $y

    # place each row's groups and run their stubs to the tracks
    set track_x [dict create]
    set r 0
    foreach groups $placed cy $row_y {
        puts "$block: row [expr {$r + 1}] of $count, [llength $groups] groups"
        foreach item $groups {
            lassign $item group cx
            foreach link [place $group $cx $cy] {
                lassign $link side net link_x link_y
                set key [expr {$side eq "up" ? "[expr {$r + 1}] up $net" : "$r down $net"}]
                stub $side $link_x $link_y [farther_track $track_y $partner $key $side]
                via23 $link_x [dict get $track_y $key]
                dict lappend track_x $key $link_x
            }
        }
        incr r
    }

    # Give every net with two or more tracks a metal4 riser midway between its
    # outermost links, moved sideways until it clears the others, by two pitches
    # for a quiet net. Twins move by the same step in opposite directions, so
    # that their risers stay mirror images when their links are. VDDA and VSS
    # get wide metal2 risers at both edges.
    set tracks_of [dict create]
    dict for {key ty} $track_y {
        dict lappend tracks_of [lindex $key 2] $key
    }
    set spans [dict create]
    dict for {net keys} $tracks_of {
        if {$net in $wide || [llength $keys] < 2} continue
        set xs {}
        set ys {}
        foreach key $keys {
            lappend xs {*}[dict get $track_x $key]
            lappend ys [dict get $track_y $key]
        }
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        dict set spans $net [list $centre [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    set risers [dict create]
    set taken {}
    set singles [lmap net [dict keys $spans] {expr {[dict exists $partner $net] ? [continue] : $net}}]
    set order [lmap net $singles {expr {$net in $quiet ? $net : [continue]}}]
    lappend order {*}[lmap net [dict keys $partner] {expr {[dict exists $spans $net] ? $net : [continue]}}]
    lappend order {*}[lsort $singles]
    foreach net $order {
        if {[dict exists $risers $net]} continue
        set group [list $net]
        lassign [dict get $spans $net] centre
        set offset $centre
        if {[dict exists $partner $net] && [dict exists $spans [dict get $partner $net]]} {
            lappend group [dict get $partner $net]
            set other [lindex [dict get $spans [dict get $partner $net]] 0]
            set offset [expr {-max(0.4, (abs($centre) + abs($other)) / 2.0) * ($centre <= $other ? 1 : -1)}]
        }
        for {set k 0} {$k < 400} {incr k} {
            set step [expr {[llength $group] == 2 ? $k * 0.8 : ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.8}]
            set spots {}
            foreach member $group sign [lrange {1 -1} 0 [llength $group]-1] {
                lassign [dict get $spans $member] centre low high
                set x [expr {[llength $group] == 2 ? $sign * ($offset - $step * ($offset < 0 ? 1 : -1)) : $offset + $step}]
                lappend spots [list $x $low $high [expr {$member in $quiet}]]
            }
            if {[riser_clear $spots $taken]} break
        }
        foreach member $group spot $spots {
            lappend taken $spot
            dict set risers $member [list [lindex $spot 0]]
        }
    }
    set edge_left [expr {-$edge - 1.5}]
    set edge_right [expr {$edge + 1.5}]
    foreach net $wide {
        dict set risers $net [list [expr {$edge_left - 0.8}] [expr {$edge_right + 0.8}]]
        set edge_left [expr {$edge_left - 1.9}]
        set edge_right [expr {$edge_right + 1.9}]
    }

    # draw the tracks out to their risers, a twin's as long as its partner's
    set reach [dict create]
    dict for {key xs} $track_x {
        set net [lindex $key 2]
        set xs [list {*}$xs {*}[expr {[dict exists $risers $net] ? [dict get $risers $net] : {}}]]
        dict set reach $key [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends [dict create]
    dict for {key span} $reach {
        set net [lindex $key 2]
        lassign [twin_span $reach $partner $key] lo hi
        set hi [expr {max($hi, $lo + 0.6)}]
        set ty [dict get $track_y $key]
        set half [expr {$net in $wide ? 0.55 : 0.2}]
        rect m3 [expr {$lo - 0.2}] [expr {$ty - $half}] [expr {$hi + 0.2}] [expr {$ty + $half}]
        if {[dict exists $risers $net]} {
            foreach x [dict get $risers $net] {
                if {$net in $wide} { via23 $x $ty } else { via34_track $x $ty }
            }
            dict lappend ends $net $ty
        }
    }
    dict for {net xs} $risers {
        set ys [dict get $ends $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        foreach x $xs {
            if {$net in $wide} {
                rect m2 [expr {$x - 0.8}] $low [expr {$x + 0.8}] $high
            } else {
                rect m4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
            }
        }
    }
    puts "$block: [dict size $track_y] tracks, [dict size $risers] nets with risers"

    # label each port and probed net on its lowest track
    set index 0
    foreach net [list {*}$ports {*}$probes] {
        set key [lindex [lsort -dictionary [dict get $tracks_of $net]] 0]
        set ty [dict get $track_y $key]
        set x [lindex [dict get $reach $key] 0]
        box values [grid [expr {$x - 0.2}]] [grid [expr {$ty - 0.2}]] [grid [expr {$x + 0.2}]] [grid [expr {$ty + 0.2}]]
        label $net c m3
        if {$net in $ports} {
            port make [incr index]
        }
    }
    return [list $edge_left 0 $edge_right $top]
}

# add a net to a channel band once
proc band_add {name channel side net} {
    upvar 1 $name bands
    set key "$channel $side"
    if {![dict exists $bands $key] || $net ni [dict get $bands $key]} {
        dict lappend bands $key $net
    }
}

# check riser spots {x low high quiet} against those taken and each other
proc riser_clear {spots taken} {
    set checked $taken
    foreach spot $spots {
        lassign $spot x low high quiet
        foreach other $checked {
            lassign $other other_x other_low other_high other_quiet
            set room [expr {$quiet || $other_quiet ? 1.6 : 0.8}]
            if {abs($x - $other_x) < $room && $low < $other_high + 0.8 && $high > $other_low - 0.8} {
                return 0
            }
        }
        lappend checked $spot
    }
    return 1
}

# the farther of a track and its twin's, seen from the row of the link
proc farther_track {track_y partner key side} {
    set own [dict get $track_y $key]
    set twin_key [lreplace $key 2 2 [expr {[dict exists $partner [lindex $key 2]] ? [dict get $partner [lindex $key 2]] : ""}]]
    if {![dict exists $track_y $twin_key]} {
        return $own
    }
    set other [dict get $track_y $twin_key]
    return [expr {$side eq "up" ? max($own, $other) : min($own, $other)}]
}

# a metal2 stub from a link at height from, up or down past a track at height to
proc stub {side x from to} {
    set end [expr {$side eq "up" ? $to + 0.2 : $to - 0.2}]
    rect m2 [expr {$x - 0.16}] [expr {min($from, $end)}] [expr {$x + 0.16}] [expr {max($from, $end)}]
}

# the span of a track, widened to its twin's in the same band
proc twin_span {reach partner key} {
    lassign [dict get $reach $key] low high
    set twin_key [lreplace $key 2 2 [expr {[dict exists $partner [lindex $key 2]] ? [dict get $partner [lindex $key 2]] : ""}]]
    if {[dict exists $reach $twin_key]} {
        lassign [dict get $reach $twin_key] twin_low twin_high
        set low [expr {min($low, $twin_low)}]
        set high [expr {max($high, $twin_high)}]
    }
    return [list $low $high]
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
