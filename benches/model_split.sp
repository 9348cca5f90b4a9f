iserend model extraction: the phase splitter's split
.include benches/parts.spice

.param iqui = 4n

* supply and inputs
* An ideal source sweeps the input, because a Norton's 100 Mohm would take part of a few nA.
vdd vdd 0 {vdd}
iiin vdd iin dc 0
xbias ibias 0 norton level={ibias_nom}
XBD ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvc vc 0 vc_source vc27={vc27_max}

* IQUI from a pfet mirror, as the processor gives it
iquiet quiet 0 dc {iqui}
XQD quiet quiet vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XQO iquix quiet vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=1 ad=29 as=29 pd=200.58 ps=200.58

vquiet iquix iqui 0

* splitter under test, loaded by the preamp
xsplit iin iqui ipx inx ibias vs vdd 0 phase_splitter
vip ipx ip 0
vin inx in 0
xpre ip in vc vs op on ibias vdd 0 preamp
* The preamp outputs sit at VDD/2 here, which sets nothing that the split measures.
vop op held 0
von on held 0
vheld held 0 {vdd/2}

.control
set num_threads=1
save i(vip) i(vin) v(iin) i(vquiet)
dc iiin -2n 2n 0.5n
let ip = i(vip)
let in = i(vin)
let sweep = "i-sweep"
let index = 0
while index < length(sweep)
  let level = sweep[index]
  let half_p = ip[index]
  let half_n = in[index]
  let node = v(iin)[index]
  echo "data split $&level $&half_p $&half_n $&node"
  let index = index + 1
end
op
let iqui = i(vquiet)
echo "data quiet $&iqui"
.endc
.end
