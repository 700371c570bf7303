# Comparator layout

source layout/devices.tcl
load comp
cellname rename [cellname list self] comp
drc off
snap internal
units internal

# Split every resistor into two pieces and order them so that each
# degeneration resistor and each side's load has its centroid in the middle
# of the array; each load runs from VDDA to x or y through six pieces.
set tops {xj1 yj5 yj5 xj1 xj3 yj3 ra1m rb1m rb2m ra2m ra2m rb2m rb1m ra1m yj3 xj3 yj1 xj5 xj5 yj1}
set bottoms {vdda y yj4 xj2 xj2 yj4 sa1 sb1 tb ta sa2 sb2 tb ta yj2 xj4 yj2 xj4 x vdda}

# List the rows, bottom to top, the latch rows mirror images about the
# middle. Groups right of the middle tie their rings on the right, and those
# on it at both corners.
set rows [list \
    [list \
        [mos p bias 4 2 {{ib ib ib} {vbn vdda ib vdda}} vdda] \
        [mos n tails 8 4 [pairs vss {vbn vbn vbn ta vbn tb vbn tb vbn ta vbn vbn}] vss both]] \
    [list \
        [mos n quad1 2 1 {{inp refn} {sa1 x sb1}} vss] \
        [mos n quad2 2 1 {{inn refp} {sa2 y sb2}} vss] \
        [mos n quad3 2 1 {{refp inn} {sb2 y sa2}} vss right] \
        [mos n quad4 2 1 {{refn inp} {sb1 x sa1}} vss right]] \
    [list \
        [resistor loads 0.69 63.15 $tops $bottoms both]] \
    [list \
        [mos n holdn1 1 0.5 {{outa_b q1b} {vss q1 vss}} vss] \
        [mos n xmo2n 2 0.5 {op {outa_b vss}} vss] \
        [mos n xml3 2 0.5 {on {p op}} vss] \
        [mos n clock1 4 0.5 {clk {vss t}} vss] \
        [mos n latch 3 0.5 {{x y} {p t q}} vss both] \
        [mos n clock2 4 0.5 {clk {t vss}} vss right] \
        [mos n xml4 2 0.5 {op {on q}} vss right] \
        [mos n xmo1n 2 0.5 {on {vss outa}} vss right] \
        [mos n holdn2 1 0.5 {{q1 outa} {vss q1b vss}} vss right]] \
    [list \
        [mos p holdp1 4 0.5 {{q1b outa_b} {q1 s1 vdda}} vdda] \
        [mos p xmo2p 4 0.5 {op {outa_b vdda}} vdda] \
        [mos p reset1 1 0.5 {{clk clk} {p vdda op}} vdda] \
        [mos p regen 4 0.5 {{on op} {op vdda on}} vdda both] \
        [mos p reset2 1 0.5 {{clk clk} {on vdda q}} vdda right] \
        [mos p xmo1p 4 0.5 {on {vdda outa}} vdda right] \
        [mos p holdp2 4 0.5 {{outa q1} {vdda s2 q1b}} vdda right]] \
    [list \
        [mos n xmdn 2 0.5 {q1b {outd vss}} vss] \
        [mos p xmdp 6 0.5 {q1b {outd vddd}} vddd]]]

# Keep the preamp outputs and the clock clear of their neighbours, and the
# latch's opposite nodes a pitch apart, since they swing apart by VDDA.
set settings [dict create \
    ports {inp inn refp refn clk outa outa_b outd ib vdda vddd vss} \
    probes {x y op on p q t sa1 sa2 sb1 sb2 ta tb vbn q1 q1b} \
    wide {vss vdda} \
    quiet {x y clk} \
    twins {x y op on p q inp inn refp refn sa1 sa2 sb1 sb2 ta tb outa_b outa q1 q1b} \
    apart {op on p q outa_b outa q1 q1b}]

lassign [draw_rows comp $rows $settings] left bottom right top

set gds_path [file join [pwd] build gds comp.gds]
file mkdir [file dirname $gds_path]
select top cell
puts "comp: [format %.1f [expr {$right - $left}]] x [format %.1f [expr {$top - $bottom}]] um"
gds write $gds_path
puts "comp: wrote $gds_path"
quit -noprompt
