* Flip-around residue MDAC
* Loop access pins as in the SHA; adc9_core joins them.
.subckt mdac vinp vinn outp outn oap oan tpp tpn gp gn cmo cmi vcm vrefp vrefn vsw ib
+ sms sms_b p2e p2e_b p2 p2_b p1 p1_b selp selp_b selz selz_b seln seln_b vdda vss

* amplifier
xota gp gn oap oan outp outn cmo cmi p2 p2_b vcm vsw ib vdda vss ota

* capacitors and switches
xnet vinp vinn outp outn tpp tpn vcm vrefp vrefn sms sms_b p2e p2e_b p2 p2_b p1 p1_b
+ selp selp_b selz selz_b seln seln_b vdda vss mdac_net
.ends mdac
