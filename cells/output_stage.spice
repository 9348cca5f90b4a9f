* bridged class-AB output stage

* one half: regulated x100 mirrors, pfet driver on one terminal, nfet driver on the other
.subckt output_half in psrc nsnk nbias pbias vgate vgn vsteer vctrl iret vdd vss

* p mirror, input held at vmid
XP1 in gp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3 mult=3
+ $ 3 units, 1/100 of XPD
XMC gp vgate in vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ common gate at 5.5 nA, the op line the processor copies
XIB gp nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=1.0 L=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ 5.5 nA from IBIAS, as the processor's XNSR
XPD psrc gp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=300 mult=300
+ $ 1.04 mA at Vsd 0.15 V with gp near 0.06 V at ss
* Tie op to gp at high frequency, so XP1 acts as a diode there and op is no
* longer a slow second pole of the input loop.
XCP in gp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 mult=1
+ $ 1 pF

* inversion at 4x, XP3 cascoded to XP1's drain level
XP3 p3 gp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=9 mult=9
+ $ 9 units, plus half of XPX at balance makes 12 = 4 x XP1
XPK nn vgate p3 vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12 mult=12
+ $ cascode on vgate, 12 units leave XP3 within 0.15 V of XP1's Vsd at idle

* n mirror, nn held low by a common gate, gn is its drain
XN1 nn gn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
+ $ 16 units, 4/100 of XND
XMN gn vgn nn vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ common gate at 4 x 5.5 nA, so the n excess 25 x 22 nA equals the p excess 100 x 5.5 nA
XIBN gn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ 22 nA, 1:1 with XPB
XND nsnk gn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=400 mult=400
+ $ 1.04 mA at Vds 0.15 V with gn near 0.77 V at ss
XCN nn gn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 mult=1
+ $ 1 pF, the same for XN1

* common-mode actuator, steers part of an XP3 copy into nn
XPX st gp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=6 mult=6
+ $ 6 units, 9 to 15 units into nn moves the n gain by -25 to +25 %
XSN nn vsteer st st sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ own n-well, low Vsg keeps XPX saturated at 21 uA and ss
XSD vss vctrl st st sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* standing steered part from IRET
XRD iret iret vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ IRET diode, 40 nA to 1.4 uA
XRC rp iret vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP rp rp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS st rp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ ratio one into the steering tail

* wire estimates
CWG gp vss 30f
CWN gn vss 30f
CWNN nn vss 10f
CWS st vss 5f
.ends

.subckt output_stage op on iretp iretn ibias outp outn vcm vdd vss

* p common-gate bias, the line the processor copies
XRM1 vdd vmid vss sky130_fd_pr__res_high_po_0p35 l=2000
XRM2 vmid vss vss sky130_fd_pr__res_high_po_0p35 l=2000
XMR vgate vgate vmid vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ replica of XMC
XIR vgate ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=1.0 L=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ 5.5 nA, as XIB

* n common-gate bias, a replica of XMN on a fixed low level
XPBN pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=1.0 L=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
+ $ 4 x XIB, 22 nA
XPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIRN vgn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR vgn vgn vlow vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ replica of XMN at its 22 nA
XNL vlow vlow vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ sets nn near 0.35 V, room for XMN at ff idle and for XN1's gate at ss full drive

* halves, crossed for the bridge
XPOS op outp outn ibias pbias vgate vgn vsteer vctrl iretp vdd vss output_half
XNEG on outn outp ibias pbias vgate vgn vsteer vctrl iretn vdd vss output_half

* sense and reference
XRSP outp cms vss sky130_fd_pr__res_high_po_0p35 l=500
+ $ 460 kohm, negligible beside the receiver
XRSN outn cms vss sky130_fd_pr__res_high_po_0p35 l=500
XRR1 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=2000
XRR2 vref vsteer vss sky130_fd_pr__res_high_po_0p35 l=400
XRR3 vsteer vss vss sky130_fd_pr__res_high_po_0p35 l=1600
+ $ vsteer at 0.4 VDD keeps the steering tail low enough for XPX

* test-pin pair, outside the loop
XRTP outp vcm vss sky130_fd_pr__res_high_po_0p35 l=1000
XRTN outn vcm vss sky130_fd_pr__res_high_po_0p35 l=1000

* error amplifier on IBIAS
XEAT eat ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=1.0 L=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
+ $ 22 nA tail, low gm puts the crossing near 250 kHz
XEA1 ea1 cms eat vss sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 20 um2 pair for a few mV of offset
XEA2 vctrl vref eat vss sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XEL1 ea1 ea1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ lvt load leaves room at ss
XEL2 vctrl ea1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC vctrl vss sky130_fd_pr__cap_mim_m3_1 W=60 L=60 mult=1
+ $ dominant pole, 7 pF; 3.2 pF rang back 21% after a common-mode kick at ff

* wire estimates
CWP outp vss 100f
CWM outn vss 100f
CWV vctrl vss 20f
.ends
