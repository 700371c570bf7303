# MDAC level layout

source layout/devices.tcl

# Each capacitor in common centroid about a middle dummy, with a dummy at each
# end. From either end inward come the positive Cs and Cf, then the negative
# Cf and Cs, so that the couplings between neighbouring units add equally to
# each Cs and its Cf.
set unit 11.02
set caps [capacitor_row $unit {
    {vss vss} {tpn bsp} {tpn bfp} {tpp bfn} {tpp bsn} {vss vss}
    {tpp bsn} {tpp bfn} {tpn bfp} {tpn bsp} {vss vss}
} p2e p2e_b]

# sampling, reference and feedback switches mirrored about the reset switch
set switches [mirrored_switches {
    {xssp vinp bsp sms sms_b}
    {xsfp vinp bfp sms sms_b}
    {xsrpp vrefp bsp selp selp_b}
    {xsrzp vcm bsp selz selz_b}
    {xsrnp vrefn bsp seln seln_b}
    {xsampp outp bfp p1 p1_b}
} {xsrst outp outn p2 p2_b} {vinp vinn outp outn bsp bsn bfp bfn vrefp vrefn vrefn vrefp}]

# Channel tracks, top first. Nets that join the columns on metal4 alternate
# with the others, so that their vias keep the metal4 spacing.
set middle_down {p2e_b p2e vss bfn bsn bfp bsp}
set middle_up {vss bsp bfp bsn bfn vdda vrefp outp vinp vcm vinn outn vrefn}
set gates {p2_b p1_b p2 p1 sms_b sms selp_b selp selz_b selz seln_b seln}

set ports {vinp vinn outp outn oap oan tpp tpn gp gn cmo cmi vcm vrefp vrefn vsw ib
           sms sms_b p2e p2e_b p2 p2_b p1 p1_b selp selp_b selz selz_b seln seln_b vdda vss}
draw_level mdac $caps $switches $middle_down $middle_up {vss bsp bfp bsn bfn} $gates {p2 p2_b} $ports \
    [file join [pwd] build gds mdac.gds] 2.5
quit -noprompt
