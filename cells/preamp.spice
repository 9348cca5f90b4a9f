* controllable preamplifier

* one half, A = 0.5*exp((vs - vss)/UT) with the diode on the shared source node
* The pbias port is kept for the processor's gain simulator and is not used inside.
.subckt preamp_half iin vs out pbias vdd vss
XMIN iin iin sa vss sky130_fd_pr__nfet_01v8_lvt W=25 L=0.5 m=8 mult=8 ad=7.25 as=7.25 pd=50.58 ps=50.58
+ $ 12.5 nA/sq at 5 uA; L = 0.5 halves the gate on the 2 nA idle input for 8 kHz at 70 C
XMOUT out iin vss vss sky130_fd_pr__nfet_01v8_lvt W=25 L=0.5 m=4 mult=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
+ $ half of XMIN, 50 nA/sq at the 10 uA peak
RSA sa vs sky130_fd_pr__res_generic_m1 w=4 l=20
+ $ metal strap from the diode's source to the shared node
.ends

* source node driver
* A flipped voltage follower sinks both diode currents and a slow amplifier trims its level to VC.
.subckt source_driver vs vc pbias vdd vss

* flipped voltage follower
XFB fd pbias vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
+ $ about 0.8 uA through the follower sets its gm at idle
XFF fd vg vs vss sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ L = 1 for intrinsic gain, a larger gate on vs rings at 5 uA
XSINK1 vs fd vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ small gate keeps the follower fast, 250 nA/sq at 10 uA
XSINK2 vs fd vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* level trim to VC
XTAIL tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ about 130 nA tail
XINP d1 vc tail vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=5.8 pd=45.16 ps=45.16
+ $ 80 um2 for offset, VC is a gate only
XINM vg vs tail vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=5.8 pd=45.16 ps=45.16
XLD1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ long mirror load for gain at 65 nA
XLD2 vg d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Load the trim output with 10 pF so its loop stays far below the follower's own.
XCT vg vss sky130_fd_pr__cap_mim_m3_1 W=50 L=100 mult=1

* wire estimates
CWS vs vss 40f
.ends

.subckt preamp ip in vc vs op on ibias vdd vss

* bias, 90 nA copy of IBIAS
XNB pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 1:1 with the processor's IBIAS diode
XPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ reference for the follower and the trim tail

* one source node for both halves
* Drive both sources from one node so that no amplifier offset separates the two gains.
XDRV vs vc pbias vdd vss source_driver
XPOS ip vs op pbias vdd vss preamp_half
XNEG in vs on pbias vdd vss preamp_half

* wire estimates, outside the half because the processor draws its own copy
CWIP ip vss 20f
CWIN in vss 20f
.ends
