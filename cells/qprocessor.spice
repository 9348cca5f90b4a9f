* quiescent current processor

* Wide devices are written as the unit fingers that the layout draws (m=N
* mult=N), so that each finger gets the corner shift of its own width.

* translinear cell, z = x*u/y
* Each shared-source pair sits in its own isolated p-well with the bulk on its
* source, so both sides of the loop see the same slope factor.
.subckt qprocessor_tl x y u z fixed vcas sink vdd vss

* loop devices, 10 fingers of W=20 L=2 each
XN1 d1 fixed p p sky130_fd_pr__nfet_01v8_lvt W=20 L=2 m=10 mult=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ 400 um2, 15 nA/sq at the 1.5 uA limit
XN2 d2 fixed q q sky130_fd_pr__nfet_01v8_lvt W=20 L=2 m=10 mult=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN3 d3 u p p sky130_fd_pr__nfet_01v8_lvt W=20 L=2 m=10 mult=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN4 d4 u q q sky130_fd_pr__nfet_01v8_lvt W=20 L=2 m=10 mult=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* equal cascodes on all four drains
* Each drain then sits one cascode Vgs under vcas, and in weak inversion these
* steps cancel around the loop, so DIBL of the loop devices drops out.
XC1 x vcas d1 vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ wide, a small Vgs keeps the loop drains high
XC2 y vcas d2 vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC3 z vcas d3 vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC4 u vcas d4 vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* followers close the loop
XTP p x sink vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ narrow, so x sits well above p and XN1 stays saturated
XTQ q y vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation
* The followers' gates must be slower than the shared sources. x gets 2.3 pF and
* y 1.15 pF. With 0.8 pF on both, an IENV step at A = 10 overshoots by up to 40%,
* and under 0.9 pF on y, TL2 oscillates when u is four times y.
XCX x vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24 m=2 mult=2
+ $ two units, the kit's generator draws at most 30 um a side
XCY y vss sky130_fd_pr__cap_mim_m3_1 W=24 L=24 mult=1

.ends

* the gain simulator is an instance of the preamp's own half
.include preamp.spice

.subckt qprocessor ienv ibias vs iqui iretp iretn iqui_t iret_t igain_t vdd vss

* bias reference
XDB ibias_d ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ the one IBIAS diode, the other blocks mirror it at W=10 L=5
XDBK ibias vcase ibias_d vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ cascode, so XNB copies IBIAS at the diode's own drain voltage
XNB bias_c ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 90 nA into the pfet bank
XNBK bias_p vcase bias_c vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start the cascode bias
* vcase comes from bias_p, which needs IBIAS through XNBK, whose gate is vcase.
* While that loop is dead, the IBIAS input floats up and XSU lifts vcase. Once
* IBIAS flows the input sits near 0.3 V, under vcase, and XSU is off.
XSU vdd ibias vcase vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ regular Vt, so it stays off with the input at its operating point
XPB1 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ ten units of W=10 L=8, 9 nA each
XPB2 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB3 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB4 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB5 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB6 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB7 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB8 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB9 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPB10 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPF fixed bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 90 nA
XNF fixed fixed vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ dense, so p and q sit 0.13 to 0.25 V up
XPV vcas bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 45 nA
XNV vcas vcas vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ regular Vt, about 0.3 V over the lvt cascodes
XPVE vcase bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 45 nA
XNVE vcase vcase vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ dense lvt diode, puts the IENV mirror drains near 0.2 V
XNLM limit ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=5 m=20 mult=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 1.8 uA caps x + z of TL1, so IQUI stops near 1.5 uA

* gain simulator, a preamp half fed with IBIAS/10
XNPB pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 90 nA, as the preamp
XPPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ the preamp's bias diode
XPGI gain_in bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ one bank unit, 9 nA
XHALF gain_in vs gain_out pbias vdd vss preamp_half

* mid-supply reference, as the output stage
XRV1 vdd vmid vss sky130_fd_pr__res_high_po_0p35 l=2000
XRV2 vmid vss vss sky130_fd_pr__res_high_po_0p35 l=2000
XMR vrep vrep vmid vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ replica of XMCG at the same 5.5 nA

* 5.5 nA sinks, three equal devices
XNSR vrep ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=1.0 L=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ 5.5 nA from IBIAS, narrow-width effect included
XNSG gain_g ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=1.0 L=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSP hold_p ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=1.0 L=5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regulated output, gain_out held at vmid
* XPSI returns XMCG's 5.5 nA into gain_out, so XPG carries IGAIN alone and no
* copy has a standing current to cancel.
XMCG gain_g vrep gain_out vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ common gate at 5.5 nA, one finger as the output stage's XMC
XPSD hold_p hold_p vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ takes XNSP's 5.5 nA
XPSI gain_out hold_p vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG1 gain_out gain_g vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ four units of 100 um2, Vsg keeps gain_g under vmid
XPG2 gain_out gain_g vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPG3 gain_out gain_g vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPG4 gain_out gain_g vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* IGAIN copies
XPGY igain1 gain_g vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ y of TL1, IGAIN/4
XPGX2 igain2 gain_g vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ x of TL2, IGAIN/4
XPGX3 igain3 gain_g vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ x of TL3, IGAIN/4
XPGT1 igain_t gain_g vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ test copy, IGAIN
XPGT2 igain_t gain_g vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPGT3 igain_t gain_g vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPGT4 igain_t gain_g vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* IENV mirror
XNE ienv_d ienv vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=10 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 200 um2
XNK1 ienv vcase ienv_d vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ cascode, so XNE and XNEC see the same drain voltage
XNEC ienv_c ienv vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=10 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNK2 ienv_p vcase ienv_c vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPE1 ienv_p ienv_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ two units of 100 um2, wide so XNK2 keeps its drain at 400 nA, ss
XPE2 ienv_p ienv_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPEX ienv_x ienv_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ x of TL1, IENV/2
XPEU ienv_u ienv_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ u of TL1, IENV/2

* TL1, IQUI = (IENV/2)^2/(IGAIN/4)
* Quarter and half inputs keep the loop devices below the density where the
* slope factor starts to rise, and centre x/y on one over the gain range.
XTL1 ienv_x igain1 ienv_u iqui_p fixed vcas limit vdd vss qprocessor_tl

* IQUI mirror, all 1:1
XPZ iqui_p iqui_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 100 um2, wide and short for XN3's headroom at 1.5 uA
XPZQ iqui iqui_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ into the splitter
XPZT iqui_t iqui_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ test copy
XPZ21 iqui2 iqui_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ u of TL2, 2 IQUI
XPZ22 iqui2 iqui_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPZ31 iqui3 iqui_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ u of TL3, 2 IQUI
XPZ32 iqui3 iqui_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=10 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* IBIAS into TL2 and TL3
XPY21 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ y of TL2, 2 IBIAS
XPY22 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY23 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY24 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY25 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY26 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY27 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY28 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY29 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY210 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY211 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY212 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY213 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY214 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY215 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY216 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY217 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY218 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY219 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY220 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY31 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ y of TL3, 2 IBIAS
XPY32 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY33 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY34 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY35 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY36 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY37 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY38 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY39 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY310 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY311 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY312 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY313 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY314 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY315 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY316 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY317 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY318 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY319 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY320 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TL2 and TL3, IRET/4 = (IGAIN/4)*(2 IQUI)/(2 IBIAS)
XTL2 igain2 ibias2 iqui2 iretp_n fixed vcas vss vdd vss qprocessor_tl
XTL3 igain3 ibias3 iqui3 iretn_n fixed vcas vss vdd vss qprocessor_tl

* IRET mirrors, units of W=50 L=1
XPR2 iretp_n iretp_n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ IRET/4, wide for XN3's headroom
XPRP1 iretp iretp_n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ IRET into the output stage
XPRP2 iretp iretp_n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPRP3 iretp iretp_n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPRP4 iretp iretp_n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPRT1 iret_t iretp_n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ test copy
XPRT2 iret_t iretp_n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPRT3 iret_t iretp_n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPRT4 iret_t iretp_n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR3 iretn_n iretn_n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPRN1 iretn iretn_n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ IRET into the output stage
XPRN2 iretn iretn_n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPRN3 iretn iretn_n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPRN4 iretn iretn_n vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends
