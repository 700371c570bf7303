# SHA level layout

source layout/devices.tcl

# Capacitor units D A B B A D in common centroid with a dummy at each end,
# then the bottom-plate switches mirrored about the reset switch
set caps [capacitor_row 11.02 {{vss vss} {tpn bp} {tpp bn} {tpp bn} {tpn bp} {vss vss}} p1e p1e_b]
set switches [mirrored_switches {
    {xsinp vinp bp sin sin_b}
    {xsresp resp bp sres sres_b}
    {xstiep vcm bp p1x p1x_b}
    {xsfbp outp bp p2 p2_b}
} {xsrst outp outn p1 p1_b} {vinp vinn resp resn outp outn bp bn}]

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
