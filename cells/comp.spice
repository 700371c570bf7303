* Preamp-latch comparator
.subckt comp inp inn refp refn clk outa outa_b outd ib vdda vddd vss

* bias from the ib sink
xmb1 ib ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode for 10 uA, 0.4 V overdrive
xmb2 vbn ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of xmb1, 5 uA
xmb3 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 0.1 V overdrive, tails keep saturation at ss

* input pair, resistors to a common tail
xma1 x inp sa1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 by 1 um, half the gate-drain coupling of the latch edge into the SHA output; 4 mV sigma per device
xma2 y inn sa2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xma1
xra1 sa1 ta vss sky130_fd_pr__res_high_po w=0.69 l=126.3 $ 60 kohm, linear over the 0.25 V thresholds
xra2 sa2 ta vss sky130_fd_pr__res_high_po w=0.69 l=126.3 $ matches xra1
xmta ta vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 5 uA tail, copy of xmb3

* reference pair, crossed onto the same loads
xmr1 x refn sb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xma1
xmr2 y refp sb2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xma1
xrb1 sb1 tb vss sky130_fd_pr__res_high_po w=0.69 l=126.3 $ matches xra1
xrb2 sb2 tb vss sky130_fd_pr__res_high_po w=0.69 l=126.3 $ matches xra1
xmtb tb vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 5 uA tail, copy of xmb3

* preamp loads, 180 kohm each
xrl1 vdda x1 vss sky130_fd_pr__res_high_po w=0.69 l=126.3 $ 0.9 V drop at tt, preamp gain near 2
xrl2 x1 x2 vss sky130_fd_pr__res_high_po w=0.69 l=126.3 $ load unit
xrl3 x2 x vss sky130_fd_pr__res_high_po w=0.69 l=126.3 $ load unit
xrl4 vdda y1 vss sky130_fd_pr__res_high_po w=0.69 l=126.3 $ load unit
xrl5 y1 y2 vss sky130_fd_pr__res_high_po w=0.69 l=126.3 $ load unit
xrl6 y2 y vss sky130_fd_pr__res_high_po w=0.69 l=126.3 $ load unit

* latch, on falls when x is below y
xml0 t clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail switch, sized with xml1 for 0.7 ns at ss
xml1 p x t vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ short, to discharge the drawn op, on, p and q within the 2 ns at ff; 1.5 um2 keeps the clock edge on the preamp nodes small, and the preamp gain of about two divides its offset at the input
xml2 q y t vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xml1
xml3 op on p vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration, 20 fF loads
xml4 on op q vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xml3
xml5 op on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration, twice xml3 for the weaker pmos
xml6 on op vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xml5
xml7 op clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, settles well inside the 100 ns low phase
xml8 on clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, settles well inside the 100 ns low phase
xml9 p clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, settles well inside the 100 ns low phase
xml10 q clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, settles well inside the 100 ns low phase

* outputs, both low while clk is low
xmo1p outa on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 fF in 0.2 ns
xmo1n outa on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF in 0.2 ns
xmo2p outa_b op vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 fF in 0.2 ns
xmo2n outa_b op vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF in 0.2 ns

* Hold the decision in a NOR latch through the reset, so that outd is still
* valid when the logic registers it at the falling edge of clk. The latch hangs
* on the buffered outputs because its state-dependent load on op and on gave
* the decision a memory of the previous one.
xms1p s1 outa_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair against the w=1 nmos
xms2p q1 q1b s1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair against the w=1 nmos
xms1n q1 outa_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 5 fF nodes
xms2n q1 q1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 5 fF nodes
xms3p s2 outa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair against the w=1 nmos
xms4p q1b q1 s2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair against the w=1 nmos
xms3n q1b outa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 5 fF nodes
xms4n q1b q1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 5 fF nodes

* Shift down with a thick-oxide inverter on VDDD. Its input swings to VDDA,
* which turns the PMOS fully off.
xmdp outd q1b vddd vddd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 10 fF with 0.4 V overdrive at ss and 1.62 V
xmdn outd q1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF

.ends comp
