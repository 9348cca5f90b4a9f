* phase splitter
.subckt phase_splitter iin iqui ip in ibias vdd vss

* quiescent loop: VBN - VBP = Vgs(D1) + Vsg(D2) sets Ip*In = IQUI^2
* pfet wells sit on vdd so source control is exact on both sides
XD1 iqui iqui mid vss sky130_fd_pr__nfet_01v8_lvt W=100 L=1 nf=4 ad=7.25 as=7.25 pd=51.16 ps=51.16
+ $ matched to MN, 4 nA to 1.5 uA idle
XD2 vss vss mid vdd sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=8 ad=14.5 as=14.5 pd=101.16 ps=101.16
+ $ matched to MP, short L for headroom
XMN nc iqui iin vss sky130_fd_pr__nfet_01v8_lvt W=100 L=1 nf=4 ad=7.25 as=7.25 pd=51.16 ps=51.16
+ $ negative half, weak inversion to 5 uA
XMP ip vss iin vdd sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=8 ad=14.5 as=14.5 pd=101.16 ps=101.16
+ $ positive half, drain sinks into the preamp diode

* conveyor for the negative half: nc held about 0.17 V under vdd
XPC nc gc vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=2 nf=8 ad=5.8 as=5.8 pd=45.16 ps=45.16
+ $ carries In + Ib, L = 2 against DIBL, XPO sits 0.7 V lower
XPO in gc vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=2 nf=8 ad=5.8 as=5.8 pd=45.16 ps=45.16
+ $ copy of XPC into the preamp
XMC gc vbc nc vdd sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=2 ad=7.25 as=7.25 pd=51.16 ps=51.16
+ $ 800x the density of XMR sets the drop
XMR vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ reference for the common-gate bias

* conveyor bias from IBIAS (90 nA on a 10/5 diode)
XNB1 vbc ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
+ $ 22 nA for XMR
XNB2 gc ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
+ $ 22 nA through XMC
XNB3 in ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
+ $ takes the XMC share back out of the copy

* wire estimates
CWX iin vss 20f
CWN nc vss 10f
.ends
