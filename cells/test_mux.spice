* Analog test multiplexer

.subckt test_mux iqui_t iret_t igain_t vcm sel0 sel1 sel2 sel3 tpin vdd vss

* Select inverters
Xinvn0 sel0_b sel0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load, minimum size
Xinvp0 sel0_b sel0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider, pfet is weak at 1.2 V
Xinvn1 sel1_b sel1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as sel0
Xinvp1 sel1_b sel1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as sel0
Xinvn2 sel2_b sel2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as sel0
Xinvp2 sel2_b sel2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as sel0
Xinvn3 sel3_b sel3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as sel0
Xinvp3 sel3_b sel3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as sel0

* Gate drivers
* A mid-rail nfet conducts only with its gate near vdd, so complementary drive
* would leave a copy unconnected for several ns while it charges its own node.
* Each driver rises fast and falls slowly, so park and read gates overlap.
Xreaddn0 read0 sel0_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down delays turn-off
Xreaddp0 read0 sel0_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up
Xparkdn0 hold0 sel0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down delays turn-off
Xparkdp0 hold0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up
Xreaddn1 read1 sel1_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
Xreaddp1 read1 sel1_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as channel 0
Xparkdn1 hold1 sel1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
Xparkdp1 hold1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as channel 0
Xreaddn2 read2 sel2_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
Xreaddp2 read2 sel2_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as channel 0
Xparkdn2 hold2 sel2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
Xparkdp2 hold2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as channel 0

* Read gates to the test pin
Xreadn0 iqui_t read0 tpin vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt and wide: nfet_01v8 passes under 50 nA at ss with source at mid-rail and body at vss
Xreadp0 iqui_t sel0_b tpin vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Vsg is only vdd/2, conducts little, kept small
Xreadn1 iret_t read1 tpin vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as channel 0
Xreadp1 iret_t sel1_b tpin vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as channel 0
Xreadn2 igain_t read2 tpin vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as channel 0
Xreadp2 igain_t sel2_b tpin vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as channel 0
Xreadn3 vcm sel3 tpin vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries no current, Ron small against the 1 Mohm source
Xreadp3 vcm sel3_b tpin vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the current gates

* Park gates for unselected copies
Xparkn0 iqui_t hold0 park vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ equal to the read gate, so the copy sees the same drop
Xparkp0 iqui_t sel0 park vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as read gate
Xparkn1 iret_t hold1 park vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as channel 0
Xparkp1 iret_t sel1 park vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as channel 0
Xparkn2 igain_t hold2 park vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as channel 0
Xparkp2 igain_t sel2 park vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as channel 0

* Half-supply reference
Xreftop mid mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal diodes in own wells give vdd/2, pA at ss to 0.1 uA at ff
Xrefbot vss vss mid mid sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ well tied to mid, matches Xreftop

* Bias current
Xbiasp1 bias1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at vss, three in series give 47 nA at tt, 22 nA at ss, 170 nA at ff
Xbiasp2 bias2 vss bias1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked, the ss model gives a negative Pclm at L=20
Xbiasp3 nbias vss bias2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
Xbiasn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror input, long for matching
Xbiasn2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second half, so the tail gets half the bias

* Park error amplifier
Xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the bias, keeps sink gm well above amplifier gm
Xina da mid tail vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, low Vgs keeps the tail above 0.1 V at ss
Xinb db park tail vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches Xina
Xloada da da vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide so Vsg stays under 0.85 V at ss
Xloadb db db vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xloada
Xcopya dn da vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unity copy
Xcopyb drive db vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unity copy
Xmirn dn dn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output mirror
Xmirc drive dn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output mirror copy

* Park sink and its standing current
Xsink park drive vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks 3.5 uA with drive under 0.75 V at ss
Xstandp1 stand1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the bias stack, keeps sink gm up when the copies are small
Xstandp2 stand2 vss stand1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
Xstandp3 park vss stand2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
Xcomp drive park sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ Miller compensation, 0.5 pF, 58 degrees worst at ff

* Wire estimates
Ctpin tpin vss 20f
Cpark park vss 15f
Ciqui iqui_t vss 10f
Ciret iret_t vss 10f
Cigain igain_t vss 10f
Cvcm vcm vss 10f

.ends test_mux
