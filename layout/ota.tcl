# OTA core layout

set gds_path [file join [pwd] build gds ota.gds]
file mkdir [file dirname $gds_path]

drc off
units internal
snap internal
load ota
cellname rename [cellname list self] ota

source layout/devices.tcl

# list the rows, bottom to top
set rows [list \
    [list \
        [mos n xmnc1 20 3 [pairs foldnp [repeat 12 vbnc outp]] vss] \
        [mos n xmnc2 20 3 [pairs foldnn [repeat 12 vbnc outn]] vss] \
        [mos n xmnbc 4.2 3 {{vbnc vbnc} {vss vbnc vss}} vss] \
        [mos n xmncd 10 2.5 [pairs vss [repeat 5 cmo cmx]] vss] \
        [cap xccp 17.17 outp vss] \
        [cap xccn 17.17 outn vss]] \
    [list \
        [mos n xmncc 12 3 [pairs cmx [repeat 20 vbnc cmo]] vss] \
        [mos n sinks 15 2.5 [pairs vss [repeat 5 cmi foldnp cmi foldnn]] vss]] \
    [list \
        [mos n tails 10 2 [pairs vss [list tsw stg {*}[repeat 12 tsw tsw tsw ns] tsw stg tsw stg]] vss] \
        [mos n cmtail 12 2 [pairs vss {vtl cmt1 vtl vtl vdpd vdpd vdpd vdpd vtl vtl vtl cmt2}] vss] \
        [mos n dreplica 8 2 [pairs vss {dtsw dtsw dtsw dns dtsw dns dtsw dtsw}] vss] \
        [mos n lowcopy 8.25 2 {{vdpd vdpd} {cmt1 vss cmt2}} vss] \
        [mos n ndetect 2 1 [pairs dns {dns dns inp vdnp inn vdnp dns dns dns dns inn vdnp inp vdnp dns dns}] vss]] \
    [list \
        [mos n xms2 5 1 {{vcm vcm} {cst2 cra cst2}} vss] \
        [mos n xmr1 4 1 {vt {crt1 cr}} vss] \
        [mos n xmr2 4 1 {vcm {crt2 cs}} vss] \
        [mos n nbias 4 1 {{vbnr vbnr vbnr vbnr vbnr} {vbnr vss vbpc vss vbpc vss}} vss] \
        [mos n trimtail 1.2 1 {{vbnr vbnr} {crt1 vss crt2}} vss] \
        [mos n sensetail 4.8 1 {{vbnr vbnr} {cst1 vss cst2}} vss] \
        [mos n hold1 4 0.5 {{rst rst_b rst rst_b} {cmd1 cmd1 cmt1 cmt1 cmd1}} vss] \
        [mos n hold2 4 0.5 {{rst rst_b rst rst_b} {cmd2 cmd2 cmt2 cmt2 cmd2}} vss] \
        [res rcm 13.1 {cmt1 cmd2} {cmd1 cmt2}] \
        [res rcmh 9.8 cmd2 cmd1] \
        [res rtrim 21 {trim_mid trim_mid} {crt1 crt2}] \
        [res rsense 21.5 {cst1 rsense_b rsense_b} {rsense_a rsense_a cst2}] \
        [mos n npair 7.5 1 [pairs ns {inp foldpn inn foldpp inn foldpp inp foldpn
                                      inn foldpp inp foldpn inp foldpn inn foldpp} 1] vss] \
        [mos p ppair 11.25 1 [pairs ps [list {*}[repeat 4 vsw tsw] \
            inp foldnn inn foldnp inn foldnp inp foldnn inn foldnp inp foldnn inp foldnn inn foldnp \
            {*}[repeat 4 vsw tsw]] 1] ps] \
        [mos n xms1 5 1 {{sx sx} {cst1 vt cst1}} vss] \
        [mos n cmfb_a1 5 1 {{sx sx} {cmt1 cs cmt1}} vss] \
        [mos n cmfb_b1 5 1 {{vcm vcm} {cmt2 cr cmt2}} vss] \
        [mos n cmfb_a2 5 1 {{sx sx} {cmt1 cs cmt1}} vss] \
        [mos n cmfb_b2 5 1 {{vcm vcm} {cmt2 cr cmt2}} vss]] \
    [list \
        [mos p mirror 15 2 [pairs vdda [repeat 5 ib foldpp ib foldpn]] vdda] \
        [mos p xmpt 15 4 [pairs vdda [repeat 20 ib ps]] vdda] \
        [mos p pbias 5 2 [pairs vdda {ib vbnc ib vbnc ib ib ib vbnr ib vbnc ib vbnc}] vdda] \
        [mos p xmpdt 10 4 [pairs vdda [repeat 4 ib dps]] vdda] \
        [mos p xmpfix 13 2 {{ib ib ib} {vdda vfc vdda vfc}} vdda] \
        [mos p trimload 3 2 {{cra cra} {cra vdda vt}} vdda] \
        [mos p pdetect 3 1 [pairs dps {vsw dtsw inp vdpd inn vdpd vsw dtsw
                                         vsw dtsw inn vdpd inp vdpd vsw dtsw} 1] dps]] \
    [list \
        [mos p steer 7.5 2 [pairs vdda [list {*}[repeat 5 stg foldpp stg foldpn] {*}[repeat 5 stg stx] \
            {*}[repeat 5 stg foldpp stg foldpn]]] vdda] \
        [mos p xmpcm 10 1 [pairs vdda {cs cmo cs cmo cs cmo}] vdda] \
        [mos p cmload 9 1 {{cs cr} {cs vdda cr}} vdda] \
        [mos p xmpfixc 10 3 [pairs vfc [repeat 3 vbpc vtl]] vdda] \
        [mos p xmpdnd 4 4 [pairs vdda {vdnp vdnp vdnp vdnp}] vdda] \
        [mos p highcopy 3 4 {{vdnp vdnp} {cmt1 vdda cmt2}} vdda]] \
    [list \
        [mos p xmpc1 25 3 [pairs foldpp [repeat 12 vbpc outp]] vdda] \
        [mos p xmpc2 25 3 [pairs foldpn [repeat 12 vbpc outn]] vdda] \
        [mos p xmpsc 25 3 [pairs stx [repeat 6 vbpc stg]] vdda] \
        [mos p xmpbc 7.2 3 {{vbpc vbpc} {vdda vbpc vdda}} vdda] \
        [cap xct 27 vt vss] \
        [mos n xmsrn 1 0.5 {rst {senp sx}} vss] \
        [cap xcsw 10 vsw vss] \
        [cap xcsp 10 senp sx] \
        [cap xcsn 10 senn sx] \
        [mos p xmsrp 2 0.5 {rst_b {senn sx}} vdda]]]

# name ports and probed nets
set ports {inp inn outp outn senp senn cmo cmi rst rst_b vcm vsw ib vdda vss}
set probes {sx vt ps ns}
set wide {vss vdda}

# Keep the CM sense node and the summing nodes clear of their neighbours. A
# few femtofarads more on one side of the sense capacitors turns output swing
# into a CM error, and on one input, the tails' CM step into a held error. The
# reset phases swing 3.3 V, so they keep the same clearance, and their two
# switches sit on either side of the sense capacitors, so that their kicks on
# the sense node nearly cancel. The trim integrator and the NMOS reference bias
# keep the clearance too, because the detector nodes and the reset phases
# beside them kicked the trim loop at every phase edge.
set quiet {sx inp inn rst rst_b vt vbnr}

# Shield the summing nodes too. The sense node takes no shield, because
# capacitance to ground there divides the CM loop's gain.
set shielded {inp inn}

# Give the two summing nodes tracks of the same span in every channel. The
# input CM moves by about a volt between sampling and hold, so a femtofarad
# more on one input is a held differential error of about 2 mV.
set twins {inp inn inn inp}

# Raise the sense switches to the channel above, so their source and drain
# stubs run side by side for a micron and not the height of the row
set raised {xmsrn xmsrp}

# place groups along each row
set gap 2.5
set track_pitch 0.7
set row_count [llength $rows]
set right 0
set layout {}
set ups {}
set downs {}
foreach row $rows {
    set x 0
    set half 0
    set placed {}
    set up {}
    set down {}
    foreach group $row {
        lassign [extent $group] hx hy
        lappend placed [list $group [expr {$x + $hx}]]
        set x [expr {$x + 2 * $hx + $gap}]
        set half [expr {max($half, $hy)}]
        lassign [sides $group] above below
        foreach net $above {
            if {$net ni $up} { lappend up $net }
        }
        foreach net $below {
            if {$net ni $down} { lappend down $net }
        }
    }
    set right [expr {max($right, $x - $gap)}]
    lappend layout [list $placed $half]
    lappend ups $up
    lappend downs $down
}

# stack channels and rows, one metal3 track per net and side of a channel
set y 0
set track_y [dict create]
set row_y {}
for {set c 0} {$c <= $row_count} {incr c} {
    set tracks {}
    if {$c > 0} {
        foreach net [lindex $ups [expr {$c - 1}]] { lappend tracks "$c up $net" }
    }
    if {$c < $row_count} {
        foreach net [lindex $downs $c] { lappend tracks "$c down $net" }
    }
    set ty [expr {$y + 0.6}]
    foreach key $tracks {
        set net [lindex $key 2]
        set slot [expr {$net in $wide ? 2 * $track_pitch : ($net in $quiet ? 5 * $track_pitch : $track_pitch)}]
        dict set track_y $key [expr {$ty + ($slot - $track_pitch) / 2.0}]
        set ty [expr {$ty + $slot}]
    }
    set y [expr {$ty + 0.3}]
    if {$c < $row_count} {
        set half [lindex $layout $c 1]
        lappend row_y [expr {$y + 0.8 + $half}]
        set y [expr {$y + 1.6 + 2 * $half}]
    }
}
set height $y

# draw the groups and their stubs to the tracks
set track_x [dict create]
for {set r 0} {$r < $row_count} {incr r} {
    set cy [lindex $row_y $r]
    puts "ota: row [expr {$r + 1}] of $row_count, [llength [lindex $layout $r 0]] groups"
    foreach item [lindex $layout $r 0] {
        lassign $item group cx
        set gy $cy
        if {[lindex $group 2] in $raised} {
            set gy [expr {$cy + [lindex $layout $r 1] - [lindex [extent $group] 1]}]
        }
        foreach link [place $group $cx $gy] {
            lassign $link side net link_x link_y
            if {$side eq "up"} {
                set key "[expr {$r + 1}] up $net"
            } else {
                set key "$r down $net"
            }
            set ty [dict get $track_y $key]

            # run a summing-node stub as far as its twin's track, so both
            # inputs carry the same length of stub
            set reach $ty
            if {[dict exists $twins $net]} {
                set twin_key [lreplace $key 2 2 [dict get $twins $net]]
                if {[dict exists $track_y $twin_key]} {
                    set twin_y [dict get $track_y $twin_key]
                    set reach [expr {$side eq "up" ? max($ty, $twin_y) : min($ty, $twin_y)}]
                }
            }
            if {$side eq "up"} {
                rect m2 [expr {$link_x - 0.16}] $link_y [expr {$link_x + 0.16}] [expr {$reach + 0.2}]
            } else {
                rect m2 [expr {$link_x - 0.16}] [expr {$reach - 0.2}] [expr {$link_x + 0.16}] $link_y
            }
            via23 $link_x $ty
            dict lappend track_x $key $link_x
        }
    }
}

# give every net with more than one track a metal2 spine column
set count [dict create]
dict for {key ty} $track_y {
    dict incr count [lindex $key 2]
}
set spine_x [dict create]
set x [expr {$right + 2.0}]
foreach net [list {*}$wide {*}[dict keys $count]] {
    if {[dict exists $spine_x $net] || [dict get $count $net] < 2} continue
    set width [expr {$net in $wide ? 1.6 : 0.4}]
    set clear [expr {$net in $quiet ? 1.7 : 0.0}]
    set x [expr {$x + $clear}]
    dict set spine_x $net [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + 0.3 + $clear}]
}
set spine_right $x
puts "ota: [dict size $track_y] tracks, [dict size $spine_x] spine columns"

# draw the tracks and the spine runs that join them
set spine_ends [dict create]
dict for {key xs} $track_x {
    set net [lindex $key 2]
    set ty [dict get $track_y $key]
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        set hi [expr {max($hi, $sx)}]
        via23 $sx $ty
        dict lappend spine_ends $net $ty
    }
    if {[dict exists $twins $net]} {
        set twin [dict get $twins $net]
        set twin_key [lreplace $key 2 2 $twin]
        if {[dict exists $track_x $twin_key]} {
            set lo [expr {min($lo, [tcl::mathfunc::min {*}[dict get $track_x $twin_key]])}]
            set hi [expr {max($hi, [tcl::mathfunc::max {*}[dict get $track_x $twin_key]])}]
        }
        if {[dict exists $spine_x $twin]} {
            set hi [expr {max($hi, [dict get $spine_x $twin])}]
        }
    }
    set hi [expr {max($hi, $lo + 0.6)}]
    set half [expr {$net in $wide ? 0.55 : 0.2}]
    rect m3 [expr {$lo - 0.2}] [expr {$ty - $half}] [expr {$hi + 0.2}] [expr {$ty + $half}]

    # shield a summing-node track on both sides, tied to the vss spine
    if {$net in $shielded} {
        set ground [dict get $spine_x vss]
        set reach [expr {max($hi, $ground) + 1.5}]
        foreach offset {-1.4 1.4} {
            set shield_y [expr {$ty + $offset}]
            rect m3 [expr {$lo - 0.2}] [expr {$shield_y - 0.2}] $reach [expr {$shield_y + 0.2}]
            via23 $ground $shield_y
            dict lappend spine_ends vss $shield_y
            if {[dict exists $spine_x $net]} {
                foreach side {-1.2 1.2} {
                    via23 [expr {[dict get $spine_x $net] + $side}] $shield_y
                }
            }
        }
    }
}
dict for {net ends} $spine_ends {
    set sx [dict get $spine_x $net]
    set half [expr {$net in $wide ? 0.8 : 0.2}]
    set low [expr {[tcl::mathfunc::min {*}$ends] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ends] + 0.2}]
    rect m2 [expr {$sx - $half}] $low [expr {$sx + $half}] $high

    # shield a summing-node spine column on both sides, tied to its track shields
    if {$net in $shielded} {
        foreach side {-1.2 1.2} {
            rect m2 [expr {$sx + $side - 0.15}] [expr {$low - 1.4}] [expr {$sx + $side + 0.15}] [expr {$high + 1.4}]
        }
    }
}

# label the first track of each port and probed net
set index 0
foreach net [list {*}$ports {*}$probes] {
    set key [lindex [lsort -dictionary [lsearch -all -inline -index 2 [dict keys $track_x] $net]] 0]
    set ty [dict get $track_y $key]
    set x [tcl::mathfunc::min {*}[dict get $track_x $key]]
    box values [grid [expr {$x - 0.2}]] [grid [expr {$ty - 0.2}]] [grid [expr {$x + 0.2}]] [grid [expr {$ty + 0.2}]]
    label $net c m3
    if {$net in $ports} {
        port make [incr index]
    }
}

select top cell
puts "ota: [format %.1f $spine_right] x [format %.1f $height] um"
gds write $gds_path
puts "ota: wrote $gds_path"
quit -noprompt
