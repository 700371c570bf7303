* Flip-around sample-and-hold amplifier
* The OTA's output, input, CMFB output and sink-gate pins are brought out beside
* the nodes they drive, so a bench can break each loop; adc9_core joins them.
.subckt sha vinp vinn resp resn outp outn oap oan tpp tpn gp gn cmo cmi vcm vsw ib
+ sin sin_b sres sres_b p1x p1x_b p1e p1e_b p1 p1_b p2 p2_b vdda vss

* amplifier
xota gp gn oap oan outp outn cmo cmi p1 p1_b vcm vsw ib vdda vss ota

* capacitors and switches
xnet vinp vinn resp resn outp outn tpp tpn vcm sin sin_b sres sres_b p1x p1x_b p1e p1e_b p1 p1_b p2 p2_b
+ vdda vss sha_net
.ends sha
