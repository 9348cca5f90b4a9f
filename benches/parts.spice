* bench parts

* maximum gain, where func gives A*B near 10^4 at tt
.param vc27_max = 0.1628

* slope of the gain law, 47.6 dB over 0 to 0.1628 V in the gain bench at tt
.param kappa = 0.87
.param ut27 = 0.025865
.param ibias_nom = 90n

* front-end current output, Norton 100 Mohm || 1 pF to its return node
.subckt norton out vss params: level=0 peak=0 freq=1k acmag=0
i1 vss out dc {level} ac {acmag} sin({level} {peak} {freq})
r1 out vss 100Meg
c1 out vss 1p
.ends

* gain control, PTAT as the potentiometer buffer makes it
.subckt vc_source vc vss params: vc27=0.159
b1 vs vss v = {vc27}*(temper + 273.15)/300.15
r1 vs vc 10k
.ends

* receiver, lumped
.subckt receiver a b params: r=800
r1 a mid {r}
l1 mid b 10m
.ends

* bond pad and wiring on each output
.subckt output_pads outp outn vss
c1 outp vss 5p
c2 outn vss 5p
.ends
