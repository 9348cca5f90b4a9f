# iserend

iserend is the receiver driver of a behind-the-ear hearing aid on SKY130. It takes the front end's signal current (60 nA to 5 uA peak) and drives a balanced receiver of 800 ohm to 6 kohm from one zinc-air cell (1.2 to 1.6 V, 1.3 V nominal, 0 to 70 C). The string works in current mode and in class AB: a translinear phase splitter divides the input into two halves whose product is IQUI^2, a source-controlled current-mirror preamplifier sets the gain, and a bridged class-AB mirror stage drives the receiver. A translinear processor computes IQUI = IENV^2/IGAIN, which is meant to hold the output drivers at a fixed low floor at every input level and gain. From 60 nA to 5 uA peak at maximum gain each driver's minimum stays within a factor of 1.56 of its 60 nA value into 800 ohm at tt, ss and ff (floor bench). The floor bench runs 800 ohm alone; into 6 kohm the ratio is higher, at most 1.91 at ff, 1.6 V, 0 C (floor bench with its receiver at 6 kohm in a scratch copy, at the twelve supply and temperature ends, processor extracted, run outside CI and recorded in the design failures). A transmission-gate multiplexer and a small sequencer bring copies of IQUI, IRET, IGAIN and the output common mode to one test pin.

The design follows the paper "Fully Integratable Class-AB Rear-End with Smart Quiescent Current Control for a General-Purpose Hearing Aid Chip" (van der Woerd, Serdijn, Davidse, van Roermund), translated into subthreshold MOS loops of nfet_01v8_lvt and pfet_01v8.

```
 IIN ──► phase_splitter ──Ip──────────────────────────► preamp (xA) ──A·Ip──► output_stage (x100) ──► OUTP ┐
          Ip·In = IQUI²  ──In──► conveyor ─────────────►  shared vs  ──A·In──►  bridged class AB    ──► OUTN ┘ receiver
          mid held at VDD/2     ▲ IQUI                      ▲ VC               ▲ IRETP, IRETN      │ VCM (own pair)
 IENV ──► qprocessor ───────────┘      gain simulator on vs ┘                  │ n-gain CM loop    ▼
 IBIAS ─►  TL1: IQUI = IENV²/IGAIN (limited)   TL2, TL3: IRET ─────────────────┘        test_mux ──► TPIN
          copies of IQUI, IRET, IGAIN ───────────────────────────────────────────────►   ▲ SEL[3:0]
                                                                   sequencer ───────┘ (TEST_EN, CLK, RST_N → DONE)
```

## Results

The string's figures come from one `signoff run signoff/iserend.toml` with the bench named. In every bench that holds the processor, the processor is simulated from its drawn layout (Magic's extraction, capacitance only, with parallel unit fingers merged), and the other blocks from their schematics; the Netlist column says which. The processor rows come from the processor alone (qproc, qgain). The corners are tt (1.3 V, 27 C), ss (1.2 V, 0 C, high R and C) and ff (1.6 V, 70 C, low R and C). Maximum gain is VC27 = 0.1628 V, where the string gives A·B close to 10^4 at tt (func reads 1.00 Vpp from 60 nA). The bandwidth row also holds at both ends of the supply and temperature ranges (1.2 and 1.6 V, 0 and 70 C) at each corner. The margin is the worst figure's distance from its limit.

| Row | Limit | tt | Worst (corner) | Margin | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Output at 60 nA peak, maximum gain, 800 ohm | at least 0.8 Vpp | 1.00 Vpp | 0.925 Vpp (ss) | 16% | func | string, processor extracted | met |
| Gain span | at least 40 dB | 47.6 dB | 47.3 dB (ff) | 7.3 dB | gain | string, processor extracted | met |
| Smallest gain step | at least 0 dB | 4.19 dB | 3.96 dB (ff) | 4.0 dB | gain | string, processor extracted | met |
| -3 dB bandwidth at maximum gain | at least 8 kHz (12 stretch) | 10.58 kHz | 10.58 kHz (tt) | 32% | bw | string, processor extracted | met, stretch missed |
| -3 dB bandwidth at 1.2 and 1.6 V, 0 and 70 C | at least 8 kHz | 9.52 kHz (1.6 V, 70 C) | 8.88 kHz (ss, 1.6 V, 70 C) | 11% | bw | string, processor extracted | met |
| THD at 0.8 Vpp, 800 ohm and 6 kohm | at most 2% | 2.66% (800 ohm), 0.69% (6 kohm) | 2.82% (ff, 800 ohm) | -0.82 points | thd | string, processor extracted | missed, out of reach, pending |
| THD at the worst 800 ohm point, 20 samples | at most 2% | 3.29% worst sample | | | thd | string, processor extracted | missed, pending |
| Swing at 10% THD, ss, 1.2 V, 0 C | at least 1.6 Vpp | | 1.94 Vpp (ss) | 21% | swing | string, processor extracted | met |
| Swing at 1.1 V (stretch) | at least 1.6 Vpp | | 0.97 Vpp (ss) | | swing | string, processor extracted | stretch missed |
| Quiescent supply current | at most 120 uA | 95.9 uA | | 20% | iq | string, processor extracted | met |
| Driver floor ratio, 60 nA to 5 uA peak, 800 ohm | at most 2 | 1.41 | 1.56 (ss) | 22% | floor | string, processor extracted | met |
| Driver floor at A = 10 and A = 1, 800 ohm | at most 2 | 1.84 | 2.39 (ss) | -19% | floor, sweep 1 | string, processor extracted | missed, pending |
| IQUI at the test pin, 20 samples | at most 30% | 14.4% worst sample | | 15.6 points | iqui | string, processor extracted | met |
| Step overshoot of the loops | at most 20% | 3.17% | 3.42% (ff) | 17 points | stability | string, processor extracted | met |
| Start-up settling to the operating point | at most 10 ms | 0.74 ms | 0.74 ms (tt) | 93% | startup | string, processor extracted | met |
| Output common mode against VDD/2 | at most 25 mV | 2.8 mV | 5.94 mV (ff) | 19 mV | common | string, processor extracted | met |
| Output common mode, 20 samples | at most 25 mV | 6.6 mV worst sample | | 18 mV | common | string, processor extracted | met |
| Zero-input load current | at most 2 uA | 0.70 uA | 1.35 uA (ff) | 0.65 uA | common | string, processor extracted | met |
| Processor IQUI against its law | at most 10% | 8.9% | 11.7% (ss) | -1.7 points | qproc | processor extracted | missed, pending |
| Processor IRET against its law | at most 10% | 10.8% | 14.7% (ff) | -4.7 points | qproc | processor extracted | missed, pending |
| Processor IGAIN against the halves' gain | at most 10% | 11.5% | 20.3% (ff) | -10.3 points | qgain | processor extracted, preamp schematic | missed, pending |
| Processor IQUI near its 1.5 uA limit | 1.2 to 1.8 uA | 1.59 uA | 1.56 uA (ss), 1.64 uA (ff) | 0.16 uA | qproc | processor extracted | met |
| Model against the transistors, 1 kHz gain over 12 VC settings | at most 1 dB | 0.37 dB | 0.40 dB (ss) | 0.60 dB | model | model, against the string with the processor extracted | met |
| Sequencer bench failures and unknown outputs | 0 | 0 and 0 | | | seq (Icarus) | logic | met |
| Sequencer routing DRC and antenna violations | 0 | 0 | | | flow | routed sequencer, sky130hd | met |
| Sequencer setup slack, slow and fast, 5% derate | at least 0 | | 1589 ns (slow) | 1589 ns | flow | routed sequencer, OpenRCX parasitics | met |
| Sequencer hold slack, slow and fast, 5% derate | at least 0 | | 0.446 ns (fast, hot) | 0.446 ns | flow | routed sequencer, OpenRCX parasitics | met |

The specification's rows are in the lock; the common-mode, load-offset, low-gain floor, THD mismatch and processor rows are the project's own, and `signoff/qprocessor.toml` judges the drawn processor alone (its DRC, LVS and the qproc rows at the three corners). Rows that are not met are listed in `signoff/pending` with their best figure and reason, beside two open findings of the layout review. The datasheet for a platform that takes iserend as a hard macro is `doc/datasheet.md`. THD into 800 ohm is out of reach with this gain law: the preamp's output device runs at A times its input's density and leaves weak inversion, and keeping it there would take about 10 pF of gate on the preamp half's 4 nA input node, whose impedance of about 8 Mohm would then put a pole near 2 kHz. The design failures are in `doc/failures.md`, the reviews of the plan, of the repairs and of the drawn processor in `doc/design_review.rst`, and the path, qproc, qgain and mux benches at five crossings of the supply, temperature and passives ranges in `doc/crossings.md` (`make crossings`, run outside CI, with the processor extracted).

## Processor layout

![The drawn quiescent current processor](doc/qprocessor.png)

`layout/qprocessor.tcl` draws the processor in Magic from the kit's device generators (`make layout`, which CI runs before signoff). It is 492 x 243 um, 119,600 um2 (signoff lvs, `qprocessor.area_um2`). Zero DRC errors in the kit's KLayout deck and in Magic's full rules, and LVS matches the schematic device by device (`signoff run signoff/qprocessor.toml`). The picture is made from the built GDS by `make plots` (`layout/plot.py`).

The mirror section lies below a metal4 channel, and the gain simulator and the three translinear cells lie above it, turned so that their pads face the channel. Each section keeps to li, metal1 and metal2 outside its MIM capacitors. Every wide device is split into the unit fingers that the schematic carries (m=N mult=N). Each translinear cell has its two loop pairs in their own isolated p-wells, in A B B A order with dummies at the row ends, the wells drawn as mirror images, and its cascodes in 1 2 3 4 4 3 2 1 order. The IENV, IQUI and IRET copies and the bias bank are interdigitated with their diodes in common-centroid rows with dummies at the ends, the IBIAS diode sits in the middle of the current-limit array, and the gain simulator's input and output fingers alternate in I I O I I O O I I O I I order with its eleven gain_g units in one array.

The benches simulate `build/extracted/qprocessor.merged.spice`: Magic's extraction through `signoff extract layout/extract.toml qprocessor`, with units of the same nets and geometry merged by `layout/merge_parallel.tcl` into one instance with m=N mult=N, which keeps the kit's mismatch scaling. Unmerged, the string's run took three times as long.

Figures that moved from the schematic (devices only, no wire estimates) to the extraction, each from the same bench and corner:

| Figure | Bench | tt | ss | ff |
|---|---|---|---|---|
| -3 dB bandwidth at maximum gain | bw | 10.65 to 10.58 kHz (-0.7%) | 11.26 to 11.20 kHz (-0.6%) | 10.88 to 10.74 kHz (-1.3%) |
| Start-up settling | startup | 0.59 to 0.74 ms | 0.42 to 0.45 ms | 0.58 to 0.53 ms |
| Worst loop overshoot | stability | 3.37 to 3.17% | 2.88 to 2.55% | 3.50 to 3.42% |
| Processor IQUI against its law | qproc | 8.67 to 8.94% | 11.66% both | 4.69 to 4.76% |
| Processor IRET against its law | qproc | 10.81% both | 10.95% both | 14.62 to 14.70% |
| Processor IGAIN against the halves' gain | qgain | 11.56 to 11.55% | 8.84 to 8.83% | 20.33 to 20.32% |
| IQUI at the test pin, worst of 20 samples | iqui | 13.3 to 14.4% | | |
| Output common mode, worst of 20 samples | common | 7.2 to 6.6 mV | | |

The schematic figures come from `signoff sim signoff/iserend.toml BENCH --schematic` on the same cells, the extracted ones from the full run above. The output (func) at the three corners, the swing and the common mode at tt agree to four digits, and THD and both driver floor rows agree within 0.2%. A mismatch sample of the extraction draws other values than the same sample of the schematic, because the processor's units are grouped into other instances, so only the worst of 20 compares. The extraction's diffusion areas (the p-wells' junction to the deep n-well alone is about 173 fF each) are the likely cause of the slower start-up at tt; it was not traced further.

The layout review's open findings are listed in `signoff/pending` (layout_parallel_wires, layout_area) and in the design review. The loop wells' taps are up to 11.5 um from a finger, inside the kit's 15 um, but the block must stay more than 250 um from the pad ring, where 6 um applies.

## Supply budget

Measured by the budget bench at tt (zero input, maximum gain, test mode off, mean over 5 to 6 ms of a transient, processor extracted, other blocks schematic), with each block on its own supply ammeter.

| Block | Current |
|---|---|
| output_stage drivers, two pfet drivers | 83.8 uA |
| output_stage mirror inputs, inversion, common-mode loop, dividers | 5.9 uA |
| qprocessor | 4.7 uA |
| preamp, two halves and the source-node driver | 1.04 uA |
| phase_splitter, level servo and its divider | 0.41 uA |
| test_mux | 0.14 uA |
| total | 95.9 uA |

## Behavioural model

`model/iserend.va` is a continuous-time Verilog-A model of the string, compiled by OpenVAF into `build/iserend.osdi` when you run `make`. It has the string's analog ports (the test mode is not modelled) and is written as the string's laws:

| Part | Law in the model |
|---|---|
| processor | IQUI = IENV²/IGAIN with IGAIN = A·IBIAS/10 from the positive half's gain, limited to 1.5 uA |
| split | Ip = Iq·exp(x), In = Iq·exp(-x), Iq² = ksplit·IQUI², x = (V(iin) - VDD/2)/(n·UT), so Ip - In is the input current |
| dominant pole | the input node's conductance 2·Iq/(n·UT) against cin |
| gain law of each half | A = Aw·exp(κs·VC/UT), its own Aw and κs for each half, as the slope at the idle that IENV = 60 nA gives; a power ε = ε0 - εv·VC of the half's current about that idle, and a knee of the output device |
| output stage | drivers at B times each half's output, each falling off as 1 - exp(-headroom/vknee) against its rail, and a common-mode loop that adds a common current at both outputs |

The model bench (`signoff sim signoff/iserend.toml model --corner tt`, `benches/model.tcl`) simulates block benches at the same corner through signoff's header and netlist: both preamp halves loaded by the output stage (`benches/model_half.sp`), the splitter loaded by the preamp (`model_split.sp`), the output stage's gain and its drivers' knees (`model_output.sp`), and the string's 1 kHz gain and bandwidth (`model_gain.sp`). Each half's law, the split, the mirror gain and the knees come from those benches. The input capacitance cin is set so that the model's bandwidth equals the string's, so it also carries the processor's error at maximum gain. IGAIN's ratio of 1/10 and the 1.5 uA limit are the processor's design values, not measured (the processor alone misses its own rows by up to 19%, see below), and the common-mode conductance is the model's own. The bench writes the parameters into its run folder (`model_params.spice`, which also holds a drop-in `iserend` subcircuit), runs the model and the transistor string through the same deck, and prints the worst 1 kHz gain difference over 12 VC settings from 0 to maximum.

| Model figure | tt | ss | ff | String |
|---|---|---|---|---|
| worst 1 kHz gain difference, 12 settings | 0.37 dB | 0.40 dB | 0.26 dB | |
| gain at maximum | 140.57 dB | 139.96 dB | 141.42 dB | 140.90, 140.34, 141.30 dB (gain) |
| bandwidth at maximum gain | 10.59 kHz | 11.21 kHz | 10.75 kHz | 10.58, 11.20, 10.74 kHz (bw) |
| output at 60 nA peak, maximum gain, 800 ohm | 1.021 Vpp | 0.938 Vpp | 1.082 Vpp | 1.000, 0.925, 1.131 Vpp (func) |

At tt and ss the model's gain is low at both ends of the range and within 0.02 dB in the middle, because the string's gain law is not exactly exponential. The figures come from the model bench with the processor extracted in the string.

`make thd-grid CORNER=tt` (or ss, ff) runs the model bench at that corner and then the full THD grid on the model: 8 gain settings from 0.5 to 100, 7 input peaks from 60 nA to 5 uA and both loads, with IENV from the envelope contract. It writes `doc/thd_grid_CORNER.md`, `doc/data/thd_grid_CORNER.csv` and `doc/thd_grid_CORNER.png`, misses included. The grids in `doc/` were made this way. At the THD bench's worst point (A = 83, 60 nA, 800 ohm) the model gives 1.84% at 0.87 Vpp at tt, where the string gives 2.66% at 0.8 Vpp, so it understates the distortion of the preamp half.

A planted fault (`tests/faults/preamp_negative_source.patch`) puts the negative preamp half's source on vss. The model bench reads it in the negative half's law, so the model's gain at maximum falls from 140.57 to 134.59 dB and its output at 60 nA to 0.51 Vpp (model, tt), and the function row catches it on the string (0.50 Vpp at tt).

## Sequencer flow

`make flow` (and the flow bench in signoff) takes the sequencer, with its product DWELL of 1024 clocks, through the stock OpenROAD flow for sky130hd (`flow/config.mk`, `flow/sequencer.sdc`, `flow/run_flow.tcl`) into `build/flow`. The flow repairs at the slow and fast views. The script then times the routed block one view at a time in OpenROAD on the flow's OpenRCX extraction, with a timing derate of 5% early and late, and counts the detailed router's final DRC violations and the antenna violations of `check_antennas`. The clock is constrained at 2 us (500 kHz), five times faster than the production tester's 100 kHz.

| Figure | slow (ss, -40 C, 1.28 V) | fast (ff, -40 C, 1.65 V) | fast, hot (ff, 100 C, 1.65 V) | Limit |
|---|---|---|---|---|
| Worst setup slack | 1589.1 ns | 1598.4 ns | 1598.5 ns | at least 0 |
| Worst hold slack | 3.101 ns | 0.459 ns | 0.446 ns | at least 0 |

Routing DRC and antenna violations: 0. The block is 50 x 50 um with 85 cells (15 flip-flops) and routes in about 70 s on two cores. The kit has no Liberty below 1.28 V, so the cell's lowest supply of 1.2 V is not characterised. Its longest path takes about 11 ns at 1.28 V and -40 C, so even a path ten times slower at 1.2 V would meet the 2 us constraint with its 400 ns port budgets.

## Set-up

On a fresh machine of the project's kind, from the repository's root:

```
bash .ci/install && make        # install the Debian packages, build, draw the processor, run the main benches at tt
make test                       # the Tcl tests, then signoff run on every configuration
```

Other targets: `make curves` reruns the gain, bw and floor benches at the three corners into `doc/data`, `make plots` draws the datasheet's curves from that data and the processor from its GDS, `make thd-grid CORNER=tt` runs the model's THD grid, `make flow` the sequencer's flow, and `make crossings` the path, qproc, qgain and mux benches at the five crossings.

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus co-simulation library, OpenVAF, Icarus Verilog 13, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Magic, Netgen, KLayout with its Python module (for `make plots`), gnuplot (for `make plots`, installed by `.ci/install`), tclsh with tcltest, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

While designing, run one bench at one corner, for example `signoff sim signoff/iserend.toml func --corner tt`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| iin | in | signal current from the front end, 60 nA to 5 uA peak |
| ienv | in | envelope current, 60 nA at zero input |
| ibias | in | bias current, 90 nA |
| vc | in | gain control, 0 to 0.1628 V at 27 C, PTAT |
| outp, outn | out | receiver terminals |
| tpin | in/out | test pin: reads copies of IQUI, IRET and IGAIN forced at VDD/2, or the output common mode |
| sel0 to sel3 | in | test selects from the sequencer, one-hot, all low in normal use |
| vdd, vss | supply | one zinc-air cell |

The front end's current source must return to VDD/2, where the splitter's level servo holds the input node, because every 10 mV of difference through the source's 100 Mohm is about 1 uA at the load at maximum gain.

| Block | Ports |
|---|---|
| phase_splitter | iin iqui ip in ibias vs vdd vss |
| preamp | ip in vc vs op on ibias vdd vss |
| output_stage | op on iretp iretn ibias outp outn vcm vdd vss |
| qprocessor | ienv ibias vs iqui iretp iretn iqui_t iret_t igain_t vdd vss |
| test_mux | iqui_t iret_t igain_t vcm sel0 sel1 sel2 sel3 tpin vdd vss |

vs is the preamp's shared source node, held at VC by its source_driver; the splitter's drain replica and the processor's gain simulator sit on it too. The splitter's pfet pair is pfet_01v8_lvt, because pfet_01v8 would need its gates below vss at ss with 1.5 uA of IQUI; its nfet pair sits in an isolated p-well, and the processor's TL pairs each in their own.

The sequencer (`rtl/sequencer.sv`) has the ports clk, rst_n (asynchronous, active low), test_en, sel[3:0] and done. With test_en high it selects IQUI, IRET, IGAIN and then VCM for DWELL clocks each (1024 in the product, 32 in the transistor benches) and then raises done. test_en low clears it.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and the top level `iserend` |
| benches | ngspice decks, one for each row, the driver-floor measurement, the model bench and the THD grid in Tcl, and the curve and plot scripts |
| model | the Verilog-A model of the string |
| flow | the sequencer's OpenROAD flow configuration, constraints and script |
| rtl, tb | the sequencer, its Icarus testbenches and its ngspice co-simulation fragment |
| layout | the processor's Magic script, the parallel merge of its extraction and the picture script |
| signoff | the locked limits, the string's and the drawn processor's configurations and the pending list |
| tests | tcltest tests of the floor measurement, their inputs, and the planted faults |
| doc | datasheet, design review, design failures, the crossings record, the THD grids and the curves with their data |
