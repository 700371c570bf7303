# MDAC level layout

drc off
units internal
snap internal
source layout/devices.tcl

# Top-plate switches either side of the capacitor units, each capacitor in
# common centroid about a middle dummy, with a dummy at each end. From either
# end inward come the positive Cs and Cf, then the negative Cf and Cs, so that
# the couplings between neighbouring units add equally to each Cs and its Cf.
set unit 11.02
set caps [list \
    {*}[tgate_groups xstopp vcm tpn p2e p2e_b] \
    [cap xcd1 $unit vss vss] \
    [cap xcspa $unit tpn bsp] \
    [cap xcfpa $unit tpn bfp] \
    [cap xcfna $unit tpp bfn] \
    [cap xcsna $unit tpp bsn] \
    [cap xcd2 $unit vss vss] \
    [cap xcsnb $unit tpp bsn] \
    [cap xcfnb $unit tpp bfn] \
    [cap xcfpb $unit tpn bfp] \
    [cap xcspb $unit tpn bsp] \
    [cap xcd3 $unit vss vss] \
    {*}[tgate_groups xstopn vcm tpp p2e p2e_b 1]]

# sampling, reference and feedback switches mirrored about the reset switch
set switches [list \
    {*}[tgate_groups xssp vinp bsp sms sms_b] \
    {*}[tgate_groups xsfp vinp bfp sms sms_b] \
    {*}[tgate_groups xsrpp vrefp bsp selp selp_b] \
    {*}[tgate_groups xsrzp vcm bsp selz selz_b] \
    {*}[tgate_groups xsrnp vrefn bsp seln seln_b] \
    {*}[tgate_groups xsampp outp bfp p1 p1_b] \
    {*}[tgate_groups xsrst outp outn p2 p2_b] \
    {*}[tgate_groups xsampn outn bfn p1 p1_b 1] \
    {*}[tgate_groups xsrnn vrefp bsn seln seln_b 1] \
    {*}[tgate_groups xsrzn vcm bsn selz selz_b 1] \
    {*}[tgate_groups xsrpn vrefn bsn selp selp_b 1] \
    {*}[tgate_groups xsfn vinn bfn sms sms_b 1] \
    {*}[tgate_groups xssn vinn bsn sms sms_b 1]]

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
