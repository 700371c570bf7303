# SHA level layout

drc off
units internal
snap internal
source layout/devices.tcl

# Top-plate switches either side of the capacitor units, D A B B A D in
# common centroid with a dummy at each end, then the bottom-plate switches
# mirrored about the reset switch
set unit 11.02
set caps [list \
    {*}[tgate_groups xstopp vcm tpn p1e p1e_b] \
    [cap xcd1 $unit vss vss] \
    [cap xc1a $unit tpn bp] \
    [cap xc2a $unit tpp bn] \
    [cap xc2b $unit tpp bn] \
    [cap xc1b $unit tpn bp] \
    [cap xcd2 $unit vss vss] \
    {*}[tgate_groups xstopn vcm tpp p1e p1e_b 1]]
set switches [list \
    {*}[tgate_groups xsinp vinp bp sin sin_b] \
    {*}[tgate_groups xsresp resp bp sres sres_b] \
    {*}[tgate_groups xstiep vcm bp p1x p1x_b] \
    {*}[tgate_groups xsfbp outp bp p2 p2_b] \
    {*}[tgate_groups xsrst outp outn p1 p1_b] \
    {*}[tgate_groups xsfbn outn bn p2 p2_b 1] \
    {*}[tgate_groups xstien vcm bn p1x p1x_b 1] \
    {*}[tgate_groups xsresn resn bn sres sres_b 1] \
    {*}[tgate_groups xsinn vinn bn sin sin_b 1]]

# Channel tracks, top first. Nets that join the columns on metal4 alternate
# with the others, so that their vias keep the metal4 spacing.
set middle_down {p1e_b p1e vss bn bp}
set middle_up {vss bn bp vdda resn vcm resp outn vinn outp vinp}
set gates {p1_b p2_b p1 p2 p1x_b p1x sres_b sres sin_b sin}

set ports {vinp vinn resp resn outp outn oap oan tpp tpn gp gn cmo cmi vcm vsw ib
           sin sin_b sres sres_b p1x p1x_b p1e p1e_b p1 p1_b p2 p2_b vdda vss}
draw_level sha $caps $switches $middle_down $middle_up {vss bn bp} $gates {p1 p1_b} $ports \
    [file join [pwd] build gds sha.gds]
quit -noprompt
