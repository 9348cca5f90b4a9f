* controllable preamplifier

* one half: diode on a VC-regulated source, output on vss, A = 0.5*exp(VC/UT)
.subckt preamp_half iin vc out pbias vdd vss
XMIN iin iin sa vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 nf=4 ad=7.25 as=7.25 pd=51.16 ps=51.16
+ $ 25 nA/sq at 5 uA, narrow enough that the diode keeps Vds above 4 UT at the floor
XMOUT out iin vss vss sky130_fd_pr__nfet_01v8_lvt W=50 L=0.5 nf=2 ad=7.25 as=7.25 pd=51.16 ps=51.16
+ $ half of XMIN, 100 nA/sq at the 10 uA peak

* source node follows VC
XSINK sa drive vss vss sky130_fd_pr__nfet_01v8_lvt W=50 L=0.5 nf=2 ad=7.25 as=7.25 pd=51.16 ps=51.16
+ $ sinks 5 uA within 1 mV at VC = 0
XSTAND sa pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ 45 nA standing current keeps XSINK awake
XTAIL tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ 90 nA tail
XINP d1 sa tail vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=2.9 as=2.9 pd=22.58 ps=22.58
+ $ large area for offset, VC sets the gain directly
XINM drive vc tail vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=2.9 as=2.9 pd=22.58 ps=22.58
+ $ matched to XINP
XLD1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ long-L mirror load for gain at 45 nA
XLD2 drive d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCC drive sa sky130_fd_pr__cap_mim_m3_1 W=10 L=10 mult=1
+ $ Miller split, 0.2 pF

* wire estimates
CWI iin vss 20f
CWS sa vss 20f
.ends

.subckt preamp ip in vc op on ibias vdd vss

* bias, 90 nA copy of IBIAS
XNB pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 1:1 with the processor's IBIAS diode
XPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ reference for tails and standing currents

* two halves, each with its own VC node
XPOS ip vc op pbias vdd vss preamp_half
XNEG in vc on pbias vdd vss preamp_half
.ends
