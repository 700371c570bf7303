* SHA capacitors and switches
.subckt sha_net vinp vinn resp resn outp outn tpp tpn vcm
+ sin sin_b sres sres_b p1x p1x_b p1e p1e_b p1 p1_b p2 p2_b vdda vss

* sampling capacitors, two units a side, top plate on the OTA input that closes the loop
xc1a tpn bp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 $ 0.25 pF unit, two make the 0.5 pF of kT/C noise and the hold load budget
xc1b tpn bp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 $ 0.25 pF unit
xc2a tpp bn sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 $ 0.25 pF unit
xc2b tpp bn sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 $ 0.25 pF unit

* bottom-plate switches
xsinp vinp bp sin sin_b vdda vss tgate
xsinn vinn bn sin sin_b vdda vss tgate
xsresp resp bp sres sres_b vdda vss tgate
xsresn resn bn sres sres_b vdda vss tgate
xstiep vcm bp p1x p1x_b vdda vss tgate
xstien vcm bn p1x p1x_b vdda vss tgate
xsfbp outp bp p2 p2_b vdda vss tgate
xsfbn outn bn p2 p2_b vdda vss tgate

* top-plate switches open first for bottom-plate sampling
xstopp vcm tpn p1e p1e_b vdda vss tgate
xstopn vcm tpp p1e p1e_b vdda vss tgate

* output reset while sampling
xsrst outp outn p1 p1_b vdda vss tgate
.ends sha_net
