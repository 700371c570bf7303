* Wide-common-mode folded-cascode OTA
* Junction areas assume 10 um fingers with shared diffusion unless noted.
.subckt ota inp inn outp outn senp senn cmo cmi rst rst_b vcm vsw ib vdda vss

* bias from the 10 uA input
xmpb0 ib ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA unit, long for output resistance of every copy
xmpb1 vbnc ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ 40 uA into the NMOS cascode bias, so its 9 pF of cascode gates follow the bias within 0.2 us of a release
xmnbc vbnc vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=3 ad=2.44 as=2.44 pd=19.12 ps=19.12 $ 40 uA; splits the 1.0 V output floor between sink and cascode at ff, sinks still saturated at ss
xmpb2 vbnr ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA into the NMOS reference diode
xmnbr vbnr vbnr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS reference for the PMOS cascode bias
xmnbs vbpc vbnr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 40 uA out of the PMOS cascode bias, so its 10 pF of cascode gates follow the bias within 0.2 us of a release
xmpbc vbpc vbpc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=14.4 l=3 ad=4.18 as=4.18 pd=31.12 ps=31.12 $ diode at the cascodes' length, 40 uA; its Vsg splits the 1.0 V under VDDA 3.0 V between fold sources and cascodes at ff

* PMOS input pair with its tail and the current switch
xmpt ps ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=600 l=4 ad=87 as=90 pd=300.58 ps=310.58 $ 300 uA tail, shared by both pairs through the switch; 4 um, so its current moves less with the input CM at VDDA 3.0 V and 105 C
xmp1 foldnn inp ps ps sky130_fd_pr__pfet_g5v0d10v5 w=90 l=1 ad=11.6 as=14.5 pd=40.58 ps=50.58 $ 90 um2 for offset, gm 1 mS at 150 uA
xmp2 foldnp inn ps ps sky130_fd_pr__pfet_g5v0d10v5 w=90 l=1 ad=11.6 as=14.5 pd=40.58 ps=50.58 $ 90 um2 for offset, gm 1 mS at 150 uA
xmpsw tsw vsw ps ps sky130_fd_pr__pfet_g5v0d10v5 w=180 l=1 ad=26.1 as=29 pd=90.58 ps=100.58 $ both pair devices in one, so it takes over at an input CM of vsw
xmntd tsw tsw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=2 ad=34.8 as=37.7 pd=120.58 ps=130.58 $ diode of the switched current, long so its copies hold their ratio
xmnt ns tsw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=2 ad=34.8 as=37.7 pd=120.58 ps=130.58 $ NMOS tail, 1:1 copy, 0.2 V headroom at ss

* NMOS input pair
xmn1 foldpn inp ns vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 ad=8.7 as=11.6 pd=30.58 ps=40.58 $ 60 um2 for offset, gm 1.4 mS at 150 uA
xmn2 foldpp inn ns vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 ad=8.7 as=11.6 pd=30.58 ps=40.58 $ 60 um2 for offset, gm 1.4 mS at 150 uA

* fold sources: half the tail fixed, plus half the switched current
xmpa1 foldpp ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=150 l=2 ad=20.3 as=23.2 pd=70.58 ps=80.58 $ 150 uA fixed, the cascode branch current at every input CM
xmpa2 foldpn ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=150 l=2 ad=20.3 as=23.2 pd=70.58 ps=80.58 $ 150 uA fixed, the cascode branch current at every input CM
xmnsc stg tsw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 ad=8.7 as=11.6 pd=30.58 ps=40.58 $ quarter copy of the NMOS tail current, to save power
xmpsc stg vbpc stx vdda sky130_fd_pr__pfet_g5v0d10v5 w=300 l=3 ad=43.5 as=46.4 pd=150.58 ps=160.58 $ same length and current density as the cascodes
xmpsd stx stg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=75 l=2 ad=10.88 as=13.05 pd=38.08 ps=45.58 $ 7.5 um fingers; reference of the steered sources
xmps1 foldpp stg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=150 l=2 ad=20.3 as=23.2 pd=70.58 ps=80.58 $ twice the reference, half the switched current: what the NMOS pair draws here
xmps2 foldpn stg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=150 l=2 ad=20.3 as=23.2 pd=70.58 ps=80.58 $ twice the reference, half the switched current: what the NMOS pair draws here

* cascodes and CMFB-controlled sinks
xmpc1 outp vbpc foldpp vdda sky130_fd_pr__pfet_g5v0d10v5 w=600 l=3 ad=87 as=90 pd=300.58 ps=310.58 $ 3 um: impact ionisation at 1.5 and 2 um loads the low output at ff; 600 um keeps vdsat as at 300 by 1.5
xmpc2 outn vbpc foldpn vdda sky130_fd_pr__pfet_g5v0d10v5 w=600 l=3 ad=87 as=90 pd=300.58 ps=310.58 $ 3 um: impact ionisation at 1.5 and 2 um loads the low output at ff; 600 um keeps vdsat as at 300 by 1.5
xmnc1 outp vbnc foldnp vss sky130_fd_pr__nfet_g5v0d10v5 w=480 l=3 ad=69.6 as=72.5 pd=240.58 ps=250.58 $ wide for 0.25 V of Vds margin at ff with a 1.0 V output
xmnc2 outn vbnc foldnn vss sky130_fd_pr__nfet_g5v0d10v5 w=480 l=3 ad=69.6 as=72.5 pd=240.58 ps=250.58 $ wide for 0.25 V of Vds margin at ff with a 1.0 V output
xmnb1 foldnp cmi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=2.5 ad=20.3 as=23.2 pd=70.58 ps=80.58 $ 375 um2 for offset; 150 to 300 uA at tt, vdsat under 0.4 V at 540 uA and ff
xmnb2 foldnn cmi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=2.5 ad=20.3 as=23.2 pd=70.58 ps=80.58 $ 375 um2 for offset; 150 to 300 uA at tt, vdsat under 0.4 V at 540 uA and ff

* CM sense: averaging capacitors, refreshed from the shorted outputs in reset
xcsp senp sx sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, keeps the sense share near 0.8 against the sense node's wiring
xcsn senn sx sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, keeps the sense share near 0.8 against the sense node's wiring
xmsrn senp rst sx vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, little charge on the sense node
xmsrp senn rst_b sx vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on the other sense input, so the switches' wiring couples both outputs equally to sx

* CMFB amplifier, a degenerated pair on the averaged output
xmc1 cs sx cmt1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=2.9 as=5.8 pd=10.58 ps=20.58 $ senses the output CM; 20 um keeps its tail saturated at ff and the sense divider near 0.83
xmc2 cr vcm cmt2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=2.9 as=5.8 pd=10.58 ps=20.58 $ reference side on VCM
xrc1 cmt1 cmd1 vss sky130_fd_pr__res_high_po w=0.35 l=13.1 $ 12 kohm, shorted in hold; with xrc3 it keeps the reset-phase degeneration at 33 kohm
xrc2 cmd1 cmd2 vss sky130_fd_pr__res_high_po w=0.35 l=9.8 $ 9 kohm sets the hold-phase CM transconductance, lowered from 11 kohm for the input hold at 105 C and VDDA 3.0 V
xrc3 cmd2 cmt2 vss sky130_fd_pr__res_high_po w=0.35 l=13.1 $ 12 kohm, shorted in hold; equal to xrc1
xmcs1 cmt1 rst_b cmd1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on in hold, where the CM load is three times the reset load
xmcs2 cmt2 rst_b cmd2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on in hold, where the CM load is three times the reset load
xmcda cmt1 rst cmt1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy, takes back the switch's channel charge at each phase edge
xmcdb cmd1 rst cmd1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy, takes back the switch's channel charge at each phase edge
xmcdc cmt2 rst cmt2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy, takes back the switch's channel charge at each phase edge
xmcdd cmd2 rst cmd2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy, takes back the switch's channel charge at each phase edge
xmpcr cr cr vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ matches the sense load
xmpcs cs cs vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ sense load
xmpcm cmo cs vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 ad=8.7 as=11.6 pd=30.58 ps=40.58 $ 6.7 times the sense current into a large diode, so the sink-gate pole stays high
xmncc cmo vbnc cmx vss sky130_fd_pr__nfet_g5v0d10v5 w=480 l=3 ad=69.6 as=73.08 pd=240.58 ps=252.58 $ 12 um fingers; wide, so the diode's drain follows the sinks' drain to 50 mV over the sink current range
xmncd cmx cmo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2.5 ad=14.5 as=17.4 pd=50.58 ps=60.58 $ sinks are 1.5 times this device, 10 times the sense current

* trim pair: the slow loop's correction, beside the CMFB pair on the same loads,
* so the correction current is the same in reset and in hold
xmr1 cr vt crt1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim input
xmr2 cs vcm crt2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim reference on VCM
xrtr crt1 crt2 vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kohm keeps the trim path well below the fast loop's crossover
xmrt1 crt1 vbnr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ 3 uA tail, a trim range of 30 uA per sink
xmrt2 crt2 vbnr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ 3 uA tail, a trim range of 30 uA per sink

* CMFB tail, steered by the detector: a fixed share, plus the low-CM
* detector current, less the high-CM detector current, each through one mirror
xmpfix vfc ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=39 l=2 ad=3.77 as=7.54 pd=13.58 ps=26.58 $ 13 um fingers; 39 uA, with the trim pair's 6 uA three quarters of I_T in each sink
xmpfixc vtl vbpc vfc vdda sky130_fd_pr__pfet_g5v0d10v5 w=60 l=3 ad=8.7 as=11.6 pd=30.58 ps=40.58 $ 10 um fingers at the cascodes' length, so vfc follows vbpc and the fixed source stays saturated at ss
xmnfd vtl vtl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=6.96 as=10.44 pd=24.58 ps=36.58 $ 12 um fingers; tail reference diode
xmtf1 cmt1 vtl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=6.96 pd=12.58 ps=24.58 $ 12 um fingers; half the diode current
xmtf2 cmt2 vtl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=3.48 as=6.96 pd=12.58 ps=24.58 $ 12 um fingers; half the diode current
xmndpd vdpd vdpd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=6.96 as=10.44 pd=25.16 ps=36.58 $ 12 um fingers; low-CM detector current diode, at twice the replica current
xmtp1 cmt1 vdpd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8.25 l=2 ad=2.39 as=2.39 pd=17.08 ps=17.08 $ adds 0.172 times the low-CM detector current; a smaller copy lowers the SHA output CM error at ff and raises it at ss
xmtp2 cmt2 vdpd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8.25 l=2 ad=2.39 as=2.39 pd=17.08 ps=17.08 $ adds 0.172 times the low-CM detector current; a smaller copy lowers the SHA output CM error at ff and raises it at ss
xmpdnd vdnp vdnp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=2.32 as=4.64 pd=8.58 ps=16.58 $ high-CM detector current diode at twice the replica current, long against the copies' drain voltage
xmtn1 cmt1 vdnp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pushes 0.1875 times the high-CM detector current into the tail node
xmtn2 cmt2 vdnp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pushes 0.1875 times the high-CM detector current into the tail node

* slow CM trim loop, integrates the residual error onto the fast loop's reference
xms1 vt sx cst1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ senses the output CM
xms2 cra vcm cst2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ compares with vcm
xrs12 cst1 cst2 vss sky130_fd_pr__res_high_po w=0.35 l=64.5 $ 60 kohm keeps the integrator's transconductance at that of 3 uA tails and 20 kohm
xmst1 cst1 vbnr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=1 ad=1.39 as=1.39 pd=10.18 ps=10.18 $ 12 uA tail, so the integrator slews at 8 V/us when it leaves power-down at VDDA
xmst2 cst2 vbnr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=1 ad=1.39 as=1.39 pd=10.18 ps=10.18 $ 12 uA tail, so the integrator slews at 8 V/us when it leaves power-down at VDDA
xmpsa cra cra vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror load
xmpsb vt cra vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror load, output into the integrator
xct vt vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, the slow loop's integrator

* input common-mode detector, a 2/15 replica of the input stage, whose current
* lets its mirrors follow the CM step at the start of the input hold
xmpdt dps ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=11.6 as=14.5 pd=41.16 ps=51.16 $ 40 uA, 2/15 of the input tail, at its length
xmdp1 vdpd inp dps dps sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low-CM sensing pair, 2/15 of the PMOS pair
xmdp2 vdpd inn dps dps sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low-CM sensing pair, 2/15 of the PMOS pair
xmdsw dtsw vsw dps dps sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 ad=3.48 as=6.96 pd=13.16 ps=25.16 $ replica of the current switch
xmndsd dtsw dtsw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ 8 um fingers; replica of the switched-current diode
xmndst dns dtsw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ 8 um fingers; replica NMOS tail
xmdn1 vdnp inp dns vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ high-CM sensing pair, 2/15 of the NMOS pair
xmdn2 vdnp inn dns vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ high-CM sensing pair, 2/15 of the NMOS pair

* output compensation
xccp outp vss sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ 0.6 pF floor on the load, so the CM loop keeps its margin in reset
xccn outn vss sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ 0.6 pF floor on the load, so the CM loop keeps its margin in reset

* switch reference decoupling
xcsw vsw vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against comparator kickback on the ladder tap

.ends ota
