* MDAC capacitors and switches
.subckt mdac_net vinp vinn outp outn tpp tpn vcm vrefp vrefn
+ sms sms_b p2e p2e_b p2 p2_b p1 p1_b selp selp_b selz selz_b seln seln_b vdda vss

* sampling and feedback capacitors, equal for a gain of two, two units each
xcspa tpn bsp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 $ 0.25 pF unit, two make Cs of 0.5 pF, matched to Cf
xcspb tpn bsp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 $ 0.25 pF unit
xcfpa tpn bfp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 $ 0.25 pF unit, two make Cf of 0.5 pF
xcfpb tpn bfp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 $ 0.25 pF unit
xcsna tpp bsn sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 $ 0.25 pF unit
xcsnb tpp bsn sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 $ 0.25 pF unit
xcfna tpp bfn sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 $ 0.25 pF unit
xcfnb tpp bfn sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 $ 0.25 pF unit

* sampling switches
xssp vinp bsp sms sms_b vdda vss tgate
xsfp vinp bfp sms sms_b vdda vss tgate
xssn vinn bsn sms sms_b vdda vss tgate
xsfn vinn bfn sms sms_b vdda vss tgate
xstopp vcm tpn p2e p2e_b vdda vss tgate
xstopn vcm tpp p2e p2e_b vdda vss tgate
xsrst outp outn p2 p2_b vdda vss tgate

* flip-around feedback while amplifying
xsampp outp bfp p1 p1_b vdda vss tgate
xsampn outn bfn p1 p1_b vdda vss tgate

* reference switches, d = +1, 0, -1
xsrpp vrefp bsp selp selp_b vdda vss tgate
xsrpn vrefn bsn selp selp_b vdda vss tgate
xsrzp vcm bsp selz selz_b vdda vss tgate
xsrzn vcm bsn selz selz_b vdda vss tgate
xsrnp vrefn bsp seln seln_b vdda vss tgate
xsrnn vrefp bsn seln seln_b vdda vss tgate
.ends mdac_net
