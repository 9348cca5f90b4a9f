* quiescent current processor

* translinear cell, z = x*u/y
* N1 and N2 share a fixed gate, N3 and N4 share the gate set by u, and the
* pairs share their sources p and q, so the substrate bulk drops out of the loop.
.subckt qprocessor_tl x y u z fixed sink vss

* fixed-gate pair
XN1 x fixed p vss sky130_fd_pr__nfet_01v8_lvt W=200 L=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58
+ $ 100 um2 for matching, 18 nA/sq at 900 nA keeps weak inversion
XN2 y fixed q vss sky130_fd_pr__nfet_01v8_lvt W=200 L=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58
+ $ matched to XN1

* output pair
XN3 z u p vss sky130_fd_pr__nfet_01v8_lvt W=200 L=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58
+ $ matched to XN1, moderate inversion only near the 1.5 uA limit
XN4 u u q vss sky130_fd_pr__nfet_01v8_lvt W=200 L=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58
+ $ matched to XN1

* source followers of the loop
XTP p x sink vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ short of XN1 so its gate, and the drain of XN1, sit near the drain of XN3
XTQ q y vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ same as XTP

* loop compensation
* The followers' gates must be slower than the shared sources, which carry the
* large source junctions of XN1 to XN4, so each gets about 0.8 pF.
XCX x vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1
XCY y vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1

* wire estimates
CWP p vss 10f
CWQ q vss 10f
.ends

.subckt qprocessor ienv ibias vc iqui iretp iretn iqui_t iret_t igain_t vdd vss

* bias reference
XDB ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ the one IBIAS diode, other blocks mirror it at W=10 L=5
XNB bias_p ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 90 nA into the pfet bias diode
XPB bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 50 um2, sets the divisor of TL2 and TL3
XPY2 ibias2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ y of TL2, IBIAS/4 to match the IGAIN/4 of x
XPY3 ibias3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ y of TL3, as XPY2
XPF fixed bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 90 nA for the fixed gate
XNF fixed fixed vss vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ narrow, so the loop sources sit about 0.1 V up at 900 nA

* gain simulator bias, as in the preamp
XNPB pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 1:1 with XDB
XPPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ copy of the preamp's bias diode
XPGI gain_in bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=3.3 L=20 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
+ $ IBIAS/10 = 9 nA into the simulator, long L because narrow devices mirror poorly

* gain simulator, a copy of one preamp half
XMIN gain_in gain_in sa vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 nf=4 ad=7.25 as=7.25 pd=51.16 ps=51.16
+ $ as preamp_half
XMOUT igain_p gain_in vss vss sky130_fd_pr__nfet_01v8_lvt W=50 L=0.5 nf=2 ad=7.25 as=7.25 pd=51.16 ps=51.16
+ $ as preamp_half, sinks IGAIN
XSINK sa drive vss vss sky130_fd_pr__nfet_01v8_lvt W=50 L=0.5 nf=2 ad=7.25 as=7.25 pd=51.16 ps=51.16
+ $ as preamp_half
XSTAND sa pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ as preamp_half
XTAIL tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ as preamp_half
XINP d1 sa tail vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=2.9 as=2.9 pd=22.58 ps=22.58
+ $ as preamp_half
XINM drive vc tail vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=2.9 as=2.9 pd=22.58 ps=22.58
+ $ as preamp_half
XLD1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ as preamp_half
XLD2 drive d1 vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ as preamp_half
XCC drive sa sky130_fd_pr__cap_mim_m3_1 W=10 L=10 mult=1
+ $ as preamp_half

* IGAIN mirror
XPG igain_p igain_p vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
+ $ 100 um2 for matching, weak inversion to 900 nA
XPGY igain1 igain_p vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
+ $ y of TL1
XPGX2 igain2 igain_p vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
+ $ x of TL2, IGAIN/4 keeps XN1 in weak inversion
XPGX3 igain3 igain_p vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
+ $ x of TL3, as XPGX2
XPGT igain_t igain_p vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
+ $ test copy

* IENV mirror
XNE ienv ienv vss vss sky130_fd_pr__nfet_01v8_lvt W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
+ $ 100 um2 for matching
XNEC ienv_p ienv vss vss sky130_fd_pr__nfet_01v8_lvt W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
+ $ matched to XNE
XPE ienv_p ienv_p vdd vdd sky130_fd_pr__pfet_01v8 W=25 L=4 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
+ $ 100 um2 for matching
XPEX ienv_x ienv_p vdd vdd sky130_fd_pr__pfet_01v8 W=25 L=4 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
+ $ x of TL1
XPEU ienv_u ienv_p vdd vdd sky130_fd_pr__pfet_01v8 W=25 L=4 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
+ $ u of TL1

* TL1, IQUI = IENV^2/IGAIN
XTL1 ienv_x igain1 ienv_u iqui_p fixed limit vss qprocessor_tl

* limit IQUI near 1.5 uA
* XLIM caps the current of TL1's p node at 1.6 uA, so x+z never exceeds it.
XPLD limit_g bias_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 90 nA reference
XNLD limit_g limit_g vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ sets the limit gate
XLIM limit limit_g vss vss sky130_fd_pr__nfet_01v8_lvt W=36 L=1 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
+ $ 18 times XNLD, in triode below the limit

* IQUI mirror
XPZ iqui_p iqui_p vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
+ $ 100 um2 for matching
XPZQ iqui iqui_p vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
+ $ output into the splitter, 0.2 V across it
XPZT iqui_t iqui_p vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
+ $ test copy
XPZ2 iqui2 iqui_p vdd vdd sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
+ $ u of TL2, IQUI/4
XPZ3 iqui3 iqui_p vdd vdd sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
+ $ u of TL3, IQUI/4

* TL2 and TL3, IRET = IQUI*IGAIN/IBIAS
* Every input and the output run at a quarter, so XN1 to XN4 stay in weak inversion.
XTL2 igain2 ibias2 iqui2 iretp_n fixed vss vss qprocessor_tl
XTL3 igain3 ibias3 iqui3 iretn_n fixed vss vss qprocessor_tl

* IRET mirrors
XPR2 iretp_n iretp_n vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
+ $ carries IRET/4
XPRP iretp iretp_n vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58
+ $ four times XPR2
XPRT iret_t iretp_n vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58
+ $ test copy, four times XPR2
XPR3 iretn_n iretn_n vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
+ $ carries IRET/4
XPRN iretn iretn_n vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58
+ $ four times XPR3

* wire estimates
CWB ibias vss 20f
CWE ienv vss 20f
CWF fixed vss 30f
CWG igain_p vss 30f
CWZ iqui_p vss 30f
CWI gain_in vss 20f
CWS sa vss 20f
.ends
