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
