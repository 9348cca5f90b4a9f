* phase splitter
.subckt phase_splitter iin iqui ip in ibias vs vdd vss

* quiescent loop, all four bulks on mid
* Every bulk sits on mid to keep Ip*In = IQUI^2 exact in weak inversion. XD1 and XMN
* need an isolated p-well on deep n-well, and XD2 and XMP an n-well of their own.
* Keep XD1 at W/L = 100 so its Vds, which is its own Vgs, stays near 2 UT at 2 nA
* and 70 C. At W = 200 it falls to 32 mV and the halves idle 25% above IQUI.
XD1 iqui iqui mid mid sky130_fd_pr__nfet_01v8_lvt W=100 L=1 nf=4 ad=7.25 as=7.25 pd=51.16 ps=51.16
+ $ L = 1 against DIBL, the iqui pin leaves 0.2 V at 1.5 uA on ss
XMN nc iqui iin mid sky130_fd_pr__nfet_01v8_lvt W=100 L=1 nf=4 ad=7.25 as=7.25 pd=51.16 ps=51.16
+ $ matched to XD1
* Use pfet_01v8_lvt here, because with pfet_01v8 vbp must go below vss at ss with 1.5 uA.
XD2 dd vbp mid mid sky130_fd_pr__pfet_01v8_lvt W=400 L=0.5 nf=1 ad=29 as=29 pd=204 ps=204 m=3 mult=3
+ $ three units of 400/0.5, matched to XMP
XMP ip vbp iin mid sky130_fd_pr__pfet_01v8_lvt W=400 L=0.5 nf=1 ad=29 as=29 pd=204 ps=204 m=3 mult=3
+ $ 2.1 nA/sq at 5 uA keeps the small half up, a fourth unit costs the 8 kHz at tt

* drain replica of the preamp diode for XD2
* Return XDR to the preamp's source node, so XD2 and XMP see the same drain level.
XDR dd dd vs vss sky130_fd_pr__nfet_01v8_lvt W=200 L=1 nf=8 ad=14.5 as=14.5 pd=102.32 ps=102.32
+ $ same as XMIN

* level servo, two stages so vbp can reach either rail
XRH vdd half vss sky130_fd_pr__res_high_po_0p35 l=2000
XRL half vss vss sky130_fd_pr__res_high_po_0p35 l=2000
XSB sbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ about 18 nA for the servo
XSR sbias sbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST tail sbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP sd1 mid tail tail sky130_fd_pr__pfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ lvt pair, the input sits at VDD/2
XSM o1 half tail tail sky130_fd_pr__pfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSL1 sd1 sd1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSL2 o1 sd1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 vbp o1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ second stage pulls vbp down to vss
XS3 vbp sbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller-compensate with 10 pF so the loop crosses near 1 kHz, below the mid node's pole at 4 nA.
XCC vbp o1 sky130_fd_pr__cap_mim_m3_1 W=50 L=100 mult=1

* conveyor, nc held about 0.3 V under vdd
XPC nc gc vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4
+ $ four units in common centroid with XPO, L = 2 against DIBL
XPO x2 gc vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4
+ $ copy of XPC
XMC gc vbc nc vdd sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=4 ad=7.25 as=7.25 pd=51.16 ps=51.16
+ $ carries Ib alone, sets nc
* Bias the cascode from XMC's gate so x2 sits near nc at idle.
XPOC in vbc x2 vdd sky130_fd_pr__pfet_01v8 W=400 L=0.5 nf=16 ad=29 as=29 pd=204 ps=204
+ $ wide, so x2 stays 0.1 V under vdd at 5 uA
* Bridge XMC with 1 pF so the mirror acts as a plain diode above the common-gate loop's crossover.
XCF nc gc sky130_fd_pr__cap_mim_m3_1 W=22 L=22 mult=1
* Stack two L = 10 units as one L = 20 reference, because the kit's pfet_01v8 at L = 20 fails its parameter check at ss.
XMR1 vr vbc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ dense, so nc sits about 0.3 V under vdd
XMR2 vbc vbc vr vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* conveyor bias from IBIAS
XNB1 vbc ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
+ $ about 15 nA for the reference
* Cascode the matched sinks from ibias so both drains sit at the same level.
XNC2 gc ibias b2 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
+ $ wide, lifts b2 and b3 near 0.1 V at ss
* Stack two L = 20 units as one 10/40 sink, because the kit bins nfet_01v8_lvt only up to L = 20.
XNB2A b2 ibias s2 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 400 um2 in the stack, so the bias left in the copy is a small part of a 4 nA half
XNB2B s2 ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNC3 x2 ibias b3 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XNB3A b3 ibias s3 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ matched to XNB2, takes Ib back out above the cascode
XNB3B s3 ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire estimates
CWX iin vss 40f
CWN nc vss 10f
CWM mid vss 40f
CWD dd vss 20f
.ends
