* bridged class-AB output stage

* one half: regulated x100 mirrors, pfet driver on one terminal, nfet driver on the other
.subckt output_half in psrc nsnk nbias pbias vdd vss
XP1 in gp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ $ mirror input, 1/100 of XPD
XMC gp vss in vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ short L, holds in near the output common mode so XP1 sees the driver's Vsd
XIB gp nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
+ $ 22 nA through XMC, adds 2.2 uA to each driver's idle
XPD psrc gp vdd vdd sky130_fd_pr__pfet_01v8 W=300 L=0.5 nf=100 ad=43.5 as=43.5 pd=600 ps=600
+ $ 1.04 mA at 0.15 V with the gate at 0.1 V, L = 0.5 for output resistance, 3 um fingers as XP1

* inversion at A*I
XP3 nn gp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ $ copy of XP1 into the nfet mirror
XN1 nn gn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ mirror input, 1/100 of XND
XMCN gn vdd nn vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ common gate holds nn about 0.45 V under vdd
XIBN gn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ 90 nA through XMCN
XIBC nn nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ takes the XMCN share back out
XND nsnk gn vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=100 ad=14.5 as=14.5 pd=300 ps=300
+ $ 1.04 mA at 0.15 V with the gate near vdd, 1 um fingers as XN1

* wire estimates
CWG gp vss 20f
CWN gn vss 20f
.ends

* common-mode injector for one terminal, range +-25*IRET
.subckt cm_injector out iret vctrl vref vdd vss
XRD iret iret vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ IRET input diode, 1 um fingers as XRT
XRT tail iret vss vss sky130_fd_pr__nfet_01v8_lvt W=50 L=1 nf=50 ad=7.25 as=7.25 pd=51.16 ps=51.16
+ $ 50 IRET steering tail, 1 um fingers as XRD
XRC rp iret vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ 1:1 copy of IRET for the pfet source
XRP rp rp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ pfet reference, 1 um fingers as XRS
XRS out rp vdd vdd sky130_fd_pr__pfet_01v8 W=25 L=0.5 nf=25 ad=7.25 as=7.25 pd=51.16 ps=51.16
+ $ 25 IRET standing source, the pair takes 0 to 50 IRET back
XNA out vctrl tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2 ad=2.9 as=2.9 pd=22.58 ps=22.58
+ $ steering pair, weak inversion at 2 uA for a soft handover
XNB vdd vref tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2 ad=2.9 as=2.9 pd=22.58 ps=22.58
.ends

.subckt output_stage op on iretp iretn ibias outp outn vcm vdd vss

* bias from IBIAS
XNB pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 1:1 with the processor's IBIAS diode
XPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ pfet reference for XIBN, 90 nA

* halves, crossed for the bridge
XPOS op outp outn ibias pbias vdd vss output_half
XNEG on outn outp ibias pbias vdd vss output_half

* sense and reference
XRSP outp cms vss sky130_fd_pr__res_high_po_0p35 l=500
+ $ 460 kohm, negligible beside the receiver
XRSN outn cms vss sky130_fd_pr__res_high_po_0p35 l=500
XRR1 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=2000
+ $ 1.9 Mohm pair, 0.35 uA
XRR2 vref vss vss sky130_fd_pr__res_high_po_0p35 l=2000

* test-pin pair, outside the loop
XRTP outp vcm vss sky130_fd_pr__res_high_po_0p35 l=1000
XRTN outn vcm vss sky130_fd_pr__res_high_po_0p35 l=1000

* error amplifier on IBIAS
XEAT eat ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 90 nA tail, independent of IRET
XEA1 ea1 cms eat vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 20 um2 pair for a few mV of offset
XEA2 vctrl vref eat vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XEL1 ea1 ea1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ long-L mirror load for gain
XEL2 vctrl ea1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC vctrl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1
+ $ dominant pole of the common-mode loop

* injectors
XINP outp iretp vctrl vref vdd vss cm_injector
XINN outn iretn vctrl vref vdd vss cm_injector

* wire estimates
CWP outp vss 100f
CWM outn vss 100f
.ends
