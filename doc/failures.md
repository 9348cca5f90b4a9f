# Design failures

Each note names the bench and corner that showed the failure, its cause and the fix. Figures come from the schematic netlists.

## Splitter input left open
The first splitter check (a scratch deck of splitter and preamp at tt) showed no signal at the preamp outputs. The subcircuit's port was named `iin` while its devices used an inner node `x`, so the input was connected to nothing. The devices now use the port name.

## Source-node amplifier drove nothing
In the same check both preamp source nodes sat at vdd. The second input device of each half's amplifier had its drain on a spare node instead of the output node that drives the sink. The drain now goes to `drive`.

## Conveyor mirror in triode
The negative-half conveyor held its input only 0.08 V under vdd, so XPC was at the edge of saturation and the copy was 8 nA high at idle (16 nA IQUI, tt). The reference XMR was made eight times longer, which puts the input about 0.2 V under vdd, and XPC and XPO went to L = 2 against drain-induced barrier lowering. The idle copy error is now about 2 nA.

## THD read 4% on a pure sine
The first THD deck showed about 4% at every gain and load. A pure sine in the same deck read 4.3%, so the error was in the measure. ngspice's fft pads the record to a power of two, which put the bins off the harmonics. The deck now takes exactly 1024 points over the last period.

## Input source loaded the splitter node
The input's 100 Mohm was returned to ground, so it drew about 7 nA from the splitter node at 0.72 V. At a gain of 10^4 this is a standing 70 uA in the load and one half, and iq read 147 uA (tt, processor stand-in). The front end's return node is now at VDD/2, as its output is biased.

## Quiescent current over the limit
With the real processor the iq bench read 121.9 uA at tt. The common-mode injectors were cut from +-50 IRET to +-25 IRET and the bias of each mirror-input loop from 40 nA to 22 nA. The bench then read 115.5 uA.

## Floor record empty
The first floor runs wrote driver currents of zero. The device currents were saved once before the loop, and `reset` drops that list, while `let` of an unquoted `@m` name reads the operating point. The `save` now follows each `reset` and the names are quoted.

## THD at 800 ohm above 2%
At tt the thd bench first read under 0.9% into 6 kohm but 1.3%, 2.4% and 3.2% into 800 ohm at A = 1, 9 and 83. The spectrum of the preamp's differential output alone already holds 1.2% second and 2.2% third harmonic at A = 100, so most of it is made in the preamp. The distortion grows as the split becomes more class B. These attempts were made:

| Attempt | Change | Worst THD at 800 ohm (thd, tt, schematic) |
|---|---|---|
| 1 | pfet drivers and their mirror inputs from L = 0.35 to L = 0.5 | 3.26% to 3.20% |
| 2 | preamp input and output devices from L = 1 to L = 0.5, half the current density | preamp third harmonic 2.2% to 1.7%, output 3.2% |
| 3 | preamp devices halved in width (W = 100 and 50), so the diode's drain-source voltage stays above 4 UT at the floor current, and VC27 at maximum gain recalibrated to 0.166 V | 2.61% before and 2.95% after the recalibration (6 kohm 1.07%) |

Narrower still (W = 50 and 25) gave 2.65% and lost the function row, so attempt 3 was kept. Later the thd bench took the slope of the gain law from the gain bench (0.84 in place of an estimate of 0.9), which sets its lower gain points more exactly. The row stays pending with 2.92% at tt into 800 ohm as its best figure (thd, tt, schematic). The remaining distortion grows with the gain at a fixed output, which points at the small half near the crossover rather than the drivers.

A fourth attempt came with the rebuilt splitter and preamp: the preamp half at L = 1 (XMIN 200/1, XMOUT 100/1) on one source node shared by both halves, which cuts the halves' gain difference from a sigma of 24% to about 2% in 20 samples. The landed first string read 2.92% at tt. The rebuilt string reads 3.47% at tt, 3.53% at ss and 3.44% at ff into 800 ohm at A = 83 and 60 nA, and 0.92% into 6 kohm (thd, schematic). A DC sweep of the half with its source held gives a gain of 230, 199, 140 and 116 at 1, 4, 40 and 100 nA at tt, because the lvt slope factor rises from 1.30 below 0.2 nA per square to 1.43 at 10 nA per square, and the output device runs at A times the input's density. Keeping the output device under about 2 nA per square at its 10 uA peak needs a W/L near 5000, about 10 pF of gate in weak inversion at L = 1, while the 4 nA input node has 3.9 pF in all for 8 kHz (1 pF of it the source). A lifted output source with a width ratio of 10 cut the droop to about 15%, but spread the gain by 4 to 5 dB across corners at a fixed VC and lost the function row at ss, so it was dropped. The row stays pending as out of reach with this gain law.

With the halves' devices at L = 0.5 for the bandwidth at 70 C (see below) the row reads 2.66% at tt, 2.63% at ss and 2.82% at ff into 800 ohm at A = 83 and 60 nA, and 0.69%, 0.66% and 0.76% into 6 kohm (thd, processor extracted). It stays pending.

## Step response spikes
The stability bench shows a narrow spike of a few microseconds after steps of the input and of VC, which reads as over 1000% overshoot against the small final change at every corner. The envelope and common-mode steps settle without overshoot. Cause: the deck read the receiver voltage, where the receiver's 10 mH turns each step of current into an L di/dt spike, and divided it by a small final change (3718% at tt), while the receiver current itself had no overshoot. Fix: each step is now seen on its own loop, the receiver and driver currents for input steps, the supply and the processor's outputs for envelope steps, both preamp source nodes for VC steps, and the control node and output common mode for a common-mode kick (design review of the first string, S1). The row is met: 3.17%, 2.55% and 3.42% at tt, ss and ff (stability, processor extracted).

## Swing at the slow corner
At ss, 1.2 V, 0 C the swing bench reads 1.16 Vpp against 1.6 Vpp, and at 1.1 V the string does not work. The pfet_01v8 threshold is about 0.85 V at L = 0.5 and near 1 V at long L, which leaves the splitter loop and the drivers short of headroom. The row stays pending for the corner work.

## Stability read on the wrong quantity
The first stability bench read the receiver's terminal voltage, which carries L di/dt of the 10 mH receiver, and divided by the small final change after a VC step. At tt an input step moved the load current from 18.0 to 55.9 uA with no overshoot, while the terminal voltage peaked at 61.8 mV against 44.7 mV final, and the VC case read 3718%. The bench now sees each step on its own loop: the receiver current and the four driver currents for input steps, the supply and the processor's IQUI and IRET outputs for envelope steps, both preamp source nodes for VC steps, and the common-mode control node and the output common mode for a common-mode kick. A response that moves less than five times its own ripple reads 1000% with a message, so no case divides by a change near zero. On the first string this read 19.997% at tt (stability, tt, schematic), set by the driver currents after an input step at the 357 nA envelope.

## Start-up passed into a railed state
At ss the first string settled in 0.18 ms into a state with the output common mode at 0.31 V, and the start-up figure passed. The bench now runs the operating point with the supply on from the start as its reference, and reads 13 ms (past its 10 ms limit) when the ramped run ends more than 25 mV from VDD/2 in common mode or more than 10% from the reference supply current. On the first string it reads 0.14 ms at tt and 13 ms at ss (startup, schematic).

## IQUI range set from a planned IGAIN
The iqui bench set its envelope steps from the planned IGAIN of 900 nA, so with the real 1.25 uA at tt its ends sat at about 4.7 nA and 490 nA. The bench now reads IGAIN at the pin first, at each gain, holds it in the tester, and sets the envelope so that the six steps aim at 4.5 nA to 550 nA in equal ratios. A run whose ideal IQUI does not reach below 5 nA and above 500 nA reads 1000%. A first version ran the sequence twice with `reset` between the runs, but the d_cosim instance of the sequencer does not survive `reset` (its port counts read 0 in the second run), so everything happens in one transient.

## Multi-finger mirrors off their ratio at ss and ff
The output stage's drivers were written as one device of W=300 nf=100 (pfet) and W=100 nf=100 (nfet) against one-finger mirror inputs of W=3 and W=1. In the kit's continuous models the corner shift of the threshold is scaled by a width factor taken from the instance's total W, so at ss and ff the drivers got a different shift from their mirror inputs, and the x100 ratios moved by several percent in opposite directions on the p and n sides. That imbalance railed the common-mode loop at ss (output common mode 0.31 V at 1.2 V). At tt the factor has no effect. Writing each driver as its unit with m=N mult=N on the kit device gives exactly N units at every corner, scales the kit's mismatch draw by 1/sqrt(W L mult), and simulates as fast as one device (1400 repeated instances made a transient too slow to finish). With only this change the zero-input common mode at ss moved from 0.31 V to 0.60 to 0.62 V (common, ss, schematic).

## Processor accuracy at ss and ff
The first processor held its laws only at tt. In the qproc bench IQUI was 94% off at ss and 67% at ff, and IRET 30% and 60%. The IENV copy ran 14% high at ff because its drain sat near 1.2 V against the diode's 0.3 V at L = 2, TL1's four loop devices sat at drain voltages from 0.28 V to 1.08 V, the gain simulator's output drain sat at 0.18 to 0.71 V against the preamp output's 0.55 to 0.73 V, and the two pairs of each TL loop saw different body effect because their shared sources sit at different voltages. These attempts were made (qproc, schematic, no mismatch):

| Attempt | Change | IQUI error tt, ss, ff | IRET error tt, ss, ff |
|---|---|---|---|
| 1 | the first processor | 20.7%, 93.9%, 67.4% | 21.7%, 29.5%, 59.7% |
| 2 | each TL pair in its own p-well on its source, a cascode on TL1's output, stacked-diode IENV mirror, quarter currents (scratch netlist, iqui pin held at VDD - 0.25 V) | 11.1%, 22.6%, 18.7% | 10.8%, 12.1%, 59.4% |
| 3 | equal cascodes on all four loop drains, cascoded IENV and IBIAS mirrors, TL1 fed IENV/2, IENV/2 and IGAIN/4, TL2 and TL3 fed IGAIN/4, 2 IQUI and 2 IBIAS, a 1:1 IQUI mirror, the gain simulator as an instance of preamp_half with its output held at vmid by a copy of the output stage's common gate, the limit on TL1's follower | 9.1%, 12.3%, 4.9% | 11.3%, 11.2%, 13.0% |

Attempt 3 is built. Its limit reads 1.54 to 1.63 uA, and the supply of the block is 3.6 uA at tt. The IQUI error left at ss comes from the slope factor of XN3 rising at its density near 420 nA, and the IRET error from XC4 entering triode at low IQUI at ff. IGAIN matches a preamp half fed the same 9 nA within 1.4% at tt and 5.8% at ff, but the halves idle at 4 nA, where their gain is about 9% higher at tt, so IGAIN against the halves' own gain reads 11.9% at tt and 18.9% at ff. The three rows stay pending with these figures.

## Common-mode loop railed at ss and ff
The first output stage idled with its common-mode loop railed at every corner (output common mode 0.09 to 0.12 V in a free operating point, 0.23 to 0.34 V in a transient at ss). Three causes were measured: the multi-finger ratio error above, the mirror inputs at other drain voltages than their drivers (XMCN sat in triode, so nn was XN1's own Vgs), and the residue of the 90 nA XIBN/XIBC pair, up to 30% of the small half's inversion current at ss. The +-25 IRET injectors could not cover any of it. Three designs were tried (scratch netlists of the output stage, driven as in the path bench):

| Attempt | Change | Result |
|---|---|---|
| 1 | unit mirrors, the n input regulated by a pfet common gate, injectors from a 4% copy of the n driver and a 1% copy of the p driver | the n regulation could not work (a pfet common gate cannot lift gn above nn), and one half's n/p ratio had sigma 14.6% in 20 samples against the injectors' -3% to +1% |
| 2 | the inversion at four times the half current, an nfet common gate behind a level-shifting follower, injectors at 5% and 2.7% of the drivers plus 24 IRET | common mode within 10 mV at zero input at every corner, but the follower left XND 0.36 mA at ss full drive (swing about 0.6 Vpp) and the injectors railed in 10 of 20 samples |
| 3 | nn held at a fixed low level from an IBIAS diode with gn taken from the common gate's drain, the inversion cascoded, 1 pF from op to gp and from nn to gn, and the loop acting on both n gains together by steering a copy of XP3 into nn (up to +-25%) | built; common mode within 6 mV at every corner and in 20 samples, swing 1.93 Vpp at ss |

## Start-up stalled by the processor's cascode bias
With the rebuilt output stage the start-up bench read 12 ms at tt and 13 ms at ss. The processor's IBIAS diode was cascoded by XDBK, whose gate vcase is made from bias_p, which needs IBIAS through XNBK, whose gate is vcase too. Until leakage broke the loop the IBIAS input floated up (to 6.4 V at tt through the source's 100 Mohm) and the string stalled for 7.5 ms at tt and 17 ms at ss. A small regular-Vt nfet (XSU) from vdd to vcase, gated by the IBIAS input, now lifts vcase while the input floats and is off once IBIAS flows. The bench reads 0.34, 0.36 and 0.28 ms at tt, ss and ff (startup, schematic).


## Splitter headroom and the split law at ss
At ss, 1.2 V, 0 C the first splitter's iqui pin sat at 1.19 V and asking for 1.5 uA delivered 24.7 nA, because pfet_01v8 needs 0.86 to 0.93 V of Vsg at 1.5 uA and the lvt pair another 0.40 to 0.50 V. Three splitters were tried (scratch netlists with transistors only, unless stated):

| Attempt | Change | Result |
|---|---|---|
| 1 | pfet_01v8_lvt pair on a common well, gates driven by a servo holding the middle node at VDD/2, a conveyor mirror driven by a follower | fitted at ss with an ideal servo, but the follower loop overshot 49 to 72% from 60 nA to 5 uA, a five-transistor servo could not reach the gate level needed, and the split product fell to 0.09 of IQUI^2 at +5 uA |
| 2 | all four loop devices on a bulk at the middle node, a two-stage transistor servo, a wide lvt composite conveyor | iqui pin 1.01 V at ss with 1.43 uA, but the lvt conveyor leaked about 100 nA at ff, 70 C (zero-input error -120 uA), and its pole at 4 nA was 3.3 kHz |
| 3 | attempt 2's loop with XD2 and XMP as 400/0.5 units, XD2's drain on a replica of the preamp diode on the shared source node, the landed pfet_01v8 conveyor with a cascoded copy, a 1 pF capacitor across XMC, and cascoded bias sinks | built; floor 1.39, 1.52 and 1.29 at tt, ss and ff, zero-input load current 0.35 to 1.55 uA |

In the build XD1 and XMN went from 200/1 to 100/1: at 200/1 XD1's own Vgs, which is its Vds, was 32 mV at 2.2 nA and 70 C, and the halves idled 25% above IQUI. With four pfet units the bandwidth read 7.98 kHz at tt, so three units are used, which reads 8.46 kHz at tt and keeps the floor at ss at 1.52. At A = 1 and a 5 uA peak the low-gain floor still reads 2.52 at ss and 2.05 at ff (floor, sweep 1, schematic), so that row stays pending.

## Bandwidth margin at maximum gain
The rebuilt string idles with IQUI near 2.2 nA at maximum gain, not the planned 4 nA, because IGAIN is read at the half's small-signal gain (about 155 at its 9 nA feed) while the function row trims VC27 at the large-signal gain. The splitter input node and the preamp input then both sit near 12 to 14 kHz, and the bandwidth reads 8.46 kHz at tt, 9.04 at ss and 8.50 at ff (bw, schematic). Raising IQUI would raise every driver's idle current by the same factor.

## Trapezoidal ringing in the start-up run
After the rebuild the start-up bench read 12 ms at tt with the right end state. The supply current rang by 5% around its final value at exactly two time steps (10 us at a 5 us step, 2 us at a 1 us step), which is the trapezoidal rule's ringing on a stiff node, not a circuit oscillation. Every simulation now uses Gear integration ([spice] options in the configuration), and the bench reads 0.69, 0.48 and 0.71 ms.

## Common-mode loop ringing at ff
In the string the common-mode kick at IENV = 60 nA swung back 21% at ff with the 3.2 pF dominant-pole capacitor. At 7.2 pF the worst stability case reads 2.6, 2.2 and 2.8% at tt, ss and ff (stability, schematic), and the common mode and swing rows are unchanged.

## Path bench fed no IQUI or IRET
The path bench's Norton sources for IQUI and IRET pushed current into their pfet diodes instead of pulling it out, so both currents were zero and its figures meant nothing. The sources now sink from the diodes.

## Wire estimate inside the preamp half
The processor's first LVS against cells/qprocessor.spice failed on an ideal capacitor: the 20 fF wire estimate on a half's input sat inside `preamp_half`, which the gain simulator now draws. The estimate moved to the preamp's own subcircuit (one on each half's input), where the string still simulates it, and the processor's estimated wire loads were dropped because its extraction now holds the real ones.

## Coordinate state leaked between sections
The first assembled layout had a gain simulator of the wrong height. The translinear cell's procedure left Magic's units at microns, and the gain simulator read `box values` as internal units, so its divider rows were placed at a two-hundredth of their pitch. Each section now leaves the units at Magic's default.

## Contacts lost to rounding
With one shared painting procedure that rounded every coordinate to 1 nm, two tap contacts of the gain simulator came out 0.165 um wide, and Magic wrote no cut there ("no room for contacts"). The procedure now hands Magic the coordinates unrounded, as the sections were drawn, and the GDS is written without feedback.

## Pad stubs short of the turned row
The first two-row floorplan failed LVS: every port of the gain simulator was open. The metal3 stub from a pad to its track was painted from the pad's centre less half a width towards the track, which is right for a row whose pads face up but leaves the via2 without metal3 for the turned row above the channel. The stub now spans from the lower to the higher of the two ends, plus half a width at each.

## One row of sections, 179,000 um2
The first floorplan put all five sections in one row under one channel, so the three translinear cells and the gain simulator stood beside a mirror section 213 um tall, and the cell came to 676 x 265 um (179,000 um2, signoff lvs). The mirror rows were joined into four longer rows (487 x 112 um), the gain simulator and the translinear cells went above the channel, turned so that their pads face down, and the track order keeps every stub from below under every stub from above where the two meet in x. The cell is now 492 x 243 um (119,600 um2).

## Extraction several times slower
Every unit finger is its own transistor in Magic's extraction, so the processor went from about 150 instances with multipliers to 497 transistors and 202 resistor segments, and the whole string's run took 16 minutes of wall time on 7 jobs against 5 before (`signoff run`, spec group, 967 s). `layout/merge_parallel.tcl` now merges units with the same nets, model and geometry into one instance with m=N mult=N, which keeps the kit's mismatch scaling, and the configurations simulate that netlist through their `extracted` key. signoff checks that it matches the schematic and holds Magic's capacitance.

## Device probes lost in the extraction
The stability bench watched the processor's IENV step on three of its output transistors by their device currents. The extraction renumbers devices, so ngspice found none of them and the bench gave no value at any corner. The bench now watches the gates of the IQUI and IRET mirrors, which keep their schematic names.

## Planted preamp fault reached the drawn processor
The planted fault that put the preamp half's output source on its source node also changed `preamp_half` inside the processor's schematic, so the processor's extraction no longer matched it and every gain run gave no value instead of a missed span. The planted fault now puts the feedback input of the source driver's trim amplifier on VC, a copy slip in the preamp's own subcircuit that the processor does not hold. The gain bench reads a span of -0.12 dB with it (gain, tt, extracted processor).

## Figures moved on extraction
With the drawn processor in place the start-up settling at tt went from 0.61 to 0.76 ms and the processor's IQUI error at ff from 4.64 to 5.30% (startup and qproc, schematic against extraction), while the bandwidth fell by 0.6 to 1.4% at the three corners and kept 1.6% of margin at tt (8.13 kHz). The extraction carries the drawn diffusion areas, among them about 173 fF from each translinear cell's p-well to its deep n-well, which are the likely cause; neither move was traced further. Both rows hold, so nothing was changed. The bandwidth's thin margin was already there on the schematic after the preamp half was written as unit fingers (8.43 to 8.19 kHz at tt), likely because each finger then carries its own drain junction on the half's input.

## Model half law from two EKV devices
The first model wrote each preamp half as two devices in the EKV interpolation, an input diode and an output device whose source voltages differ by κs·VC. Fitted to the half's DC transfer from 1 nA to 10 uA at three VC settings (benches/model_half.sp data at ss, least squares outside the project), it missed the transistors by up to 3.7 dB. The half's current ratio droops as a power of its current already at a few nA (197 at 1 nA, 172 at 4 nA and 101 at 100 nA at maximum gain), which the interpolation cannot follow. The model now writes the half as a power of its current about its idle point, so its slope there is the gain law A = Aw·exp(κs·VC/UT), with the exponent read at eight times idle and the output device's knee at 25 times idle.

## Model gain 0.9 dB low at maximum gain
The first model bench fed the half its idle current from the nominal gain law (4 nA at maximum gain), and the model then read 0.92 dB under the string at maximum gain (model, tt). The string's halves idle at IENV²/IGAIN with their own gain, about 2.8 nA there, and the half's gain at idle moves with its current because the law is not linear. The half bench now measures the gain once, moves both halves to 400 nA/A with that gain, and measures again. The worst difference fell to 0.48 dB at tt, 0.59 dB at ss and 0.38 dB at ff (model, schematic blocks, processor extracted in the string).

## Model bandwidth from the input node's formula
The model's input capacitance was first set from 2·IQUI/(n·UT) and the string's -3 dB frequency. The model then gave 8.64 kHz against the string's 8.13 kHz (model, tt), because the receiver, the pads and the source's own 1 pF shape the response too. The bench now runs the model once, scales the capacitance by the ratio of the two bandwidths, and runs it again. The model then reads 8.15 kHz.

## Model output high at the function condition
With each half's law turned about its present idle, the model gave 1.23 Vpp at the function condition at tt, against the string's 1.00 Vpp (thd-grid at A = 100 and 60 nA, model; func, string). At 60 nA the envelope contract raises IENV to 120 nA and the idle to four times its zero-input value, where the real half's gain is about 20% lower, but the model kept its slope A at any idle. The law now turns about the idle that a reference envelope of 60 nA gives, and the model bench runs the function deck on the model too. The model reads 1.022, 0.929 and 1.135 Vpp at tt, ss and ff against the string's 1.002, 0.918 and 1.130 (model and func).

## Model blind to one half
The first half bench drove and read only the positive half, and the model gave both halves that law. A planted fault on the negative half then left the model's figures unchanged and was caught only by the difference from the string. Each half now has its own bench runs and its own law, and the same fault moves the model's gain at maximum from 141.18 to 135.2 dB (model, tt).

## Bandwidth at 70 C with typical and slow transistors
At 70 C the bw bench read 6.94 kHz at ss and 1.6 V, 7.09 kHz at ss and 1.2 V, and 7.38 and 7.56 kHz at tt and 1.6 and 1.2 V, against at least 8 kHz (bw, processor extracted). The signed-off corners pair 70 C only with fast transistors and low capacitance, where it read 8.18 kHz. In a scratch copy of the deck at ss, 1.6 V, 70 C, 100 fF added to the preamp inputs ip or in cut the bandwidth by 2.6% and 2.8%, the same on the splitter input by 1.7%, and on the preamp outputs, the source node or the splitter's mid node by under 0.1%. A test current into each node gave 16 Mohm against 1.27 pF on ip, 16 Mohm against 1.02 pF on in, and 6.5 Mohm against 1.05 pF on the splitter input. The halves idle near 2.2 nA at maximum gain at every temperature, because IQUI = IENV²/IGAIN comes from fixed currents, so the input diodes' conductance falls as 1/T while the gates of XMIN and XMOUT, 300 um² a half at L = 1, stay.

XMIN and XMOUT went to L = 0.5 at the same width, which halves their gate area and their current density, and the gain simulator's fingers in the drawn processor followed. In the scratch deck, with the processor not yet following, L = 0.75 read 7.68 kHz and L = 0.5 read 8.49 kHz, both at the old VC27, where L = 0.5 also gave 1.3 dB less small-signal gain, which raises the halves' idle. The string's output at 60 nA then fell from 1.00 to 0.94 Vpp at tt (func, schematic), so maximum gain moved from VC27 = 0.1605 to 0.1628 V, and the gain law's slope in the benches from 0.90 to 0.87 (47.6 dB over the new window at tt). The row now reads 8.88 kHz at ss, 1.6 V, 70 C, its worst condition, and 9.52 kHz at tt, 1.6 V, 70 C (bw, processor extracted). THD into 800 ohm fell from 3.48% to 2.66% at tt with the change; what share the lower density has was not separated. The low-gain floor moved from 1.93, 2.49 and 2.03 to 1.84, 2.39 and 2.13 at tt, ss and ff (floor, sweep 1), and the 6 kohm floor at maximum gain, run outside CI with the floor bench's receiver at 6 kohm at the twelve supply and temperature ends, reads at most 1.91 (ff, 1.6 V, 0 C) against 1.92 before (ff, 1.6 V, 70 C), processor extracted in both.

