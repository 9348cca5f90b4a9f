# iserend datasheet

iserend is the receiver driver of a behind-the-ear hearing aid, a hard macro on SKY130 (sky130A). It takes the front end's signal current, 60 nA to 5 uA peak, and drives a balanced receiver of 800 ohm to 6 kohm from one zinc-air cell. The string works in current mode and in class AB. A translinear phase splitter divides the input into two halves whose product is IQUI², a current-mirror preamplifier sets the gain with a source-voltage difference, and a bridged class-AB mirror stage with a gain of 100 drives both receiver terminals. A translinear processor computes IQUI = IENV²/IGAIN from the envelope and the gain, so the output drivers idle at a floor that moves little with input level and gain (29 to 44 uA at maximum gain into 800 ohm over the corners). A test multiplexer and a sequencer bring copies of the processor's currents and the output common mode to one test pin.

```
 IIN ──► phase_splitter ──Ip──► preamp (xA) ──A·Ip──► output_stage (x100) ──► OUTP ┐
          Ip·In = IQUI² ──In──►  shared vs  ──A·In──►  bridged class AB    ──► OUTN ┘ receiver
               ▲ IQUI              ▲ VC               ▲ IRETP, IRETN       │ VCM
 IENV ──► qprocessor ──────────────┘ gain simulator   │                    ▼
 IBIAS ─►  IQUI = IENV²/IGAIN (limited), IRET ────────┘         test_mux ──► TPIN
           copies of IQUI, IRET, IGAIN ──────────────────────►    ▲ SEL[3:0]
                                               sequencer ─────────┘ (TEST_EN, CLK, RST_N → DONE)
```

Every figure below names the bench that made it and its netlist. "String" means the whole string at transistor level with the processor simulated from its drawn and extracted layout (capacitance only) and the other blocks from their schematics. "Model" means the Verilog-A model with its parameters from block benches at the same corner. Unless a row says otherwise, the figures come from one `signoff run signoff/iserend.toml` at the three corners below, and min and max are the least and greatest over them. The tables of `signoff` label these figures "schematic", because the string's configuration lists the processor as a cell with its extraction in place of its schematic. Each run's netlist holds the extraction.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.3 V | 27 C | typical |
| ss | slow | 1.2 V | 0 C | high |
| ff | fast | 1.6 V | 70 C | low |

## Pins

| Pin | Direction | Function |
|---|---|---|
| iin | current in | signal current from the front end, returned to VDD/2 |
| ienv | current in | envelope current, see the envelope contract |
| ibias | current in | bias current, 90 nA |
| vc | voltage in | gain control, 0 to 0.1628 V at 27 C, PTAT |
| outp, outn | out | receiver terminals |
| tpin | in/out | test pin, current copies read at VDD/2 or the output common mode |
| sel0 to sel3 | in | one-hot test selects from the sequencer, all low in normal use |
| vdd, vss | supply | one zinc-air cell |
| clk, rst_n, test_en | in | sequencer clock (the tester's 100 kHz), asynchronous reset (active low) and test enable |
| done | out | sequencer has read all four quantities |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply (vdd to vss) | 1.2 | 1.3 | 1.6 | V |
| Temperature | 0 | 27 | 70 | C |
| Input peak at iin | 0.06 | | 5 | uA |
| IBIAS | | 90 | | nA |
| VC at 27 C, PTAT (VC = VC27·T/300.15 K) | 0 | | 0.1628 | V |
| Receiver resistance, with 10 mH in series | 800 | | 6000 | ohm |
| Source impedance of iin, ienv and ibias | 100 Mohm in parallel with 1 pF | | | |
| Load on each output pad | | 5 | | pF |

Maximum gain is VC27 = 0.1628 V, where the string gives an output of 1.00 Vpp from a 60 nA peak at tt (A·B close to 10^4 in large signal). The front end's source at iin must return to VDD/2, where the splitter's level servo holds the input node, because every 10 mV of difference through the source's 100 Mohm puts about 1 uA on the load at maximum gain.

## Envelope contract

IENV sets the class-AB split. The front end must hold it at

IENV = 60 nA · (1 + A·Ipk / 400 nA)^(1/4)

where Ipk is the input peak and A the gain setting, from its own copy of the gain law A = 100·exp(0.87·(VC27 - 0.1628 V)/UT). IENV is then 60 nA at zero input at every gain, and each half's minimum over a cycle stays near 400 nA/A, so each driver's floor B·A·m stays near 40 uA by design (29 to 44 uA measured at maximum gain into 800 ohm). Every bench of the string uses this contract.

| Input peak | IENV at A = 100 | IENV at A = 10 | IENV at A = 1 |
|---|---|---|---|
| 0 | 60 nA | 60 nA | 60 nA |
| 60 nA | 120 nA | 75 nA | 62 nA |
| 600 nA | 210 nA | 120 nA | 75 nA |
| 5 uA | 357 nA | 201 nA | 115 nA |

An IENV that grows slower than this lets the small half fall below its floor at large inputs, and one that grows faster raises the drivers' current.

## Electrical characteristics

| Parameter | Conditions | Min | Typ | Max | Unit | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| Differential output | 60 nA peak, 1 kHz, maximum gain, 800 ohm | 0.925 | 1.000 | 1.131 | Vpp | func | string |
| Gain at VC = 0 | 1 kHz, zero input, output voltage over input current | 92.96 | 93.30 | 94.04 | dB re 1 V/A | gain | string |
| Gain at maximum | as above, VC27 = 0.1628 V | 140.34 | 140.90 | 141.30 | dB re 1 V/A | gain | string |
| Gain span | 12 VC settings, 0 to maximum | 47.26 | 47.60 | 47.60 | dB | gain | string |
| Smallest gain step | between adjacent settings | 3.96 | 4.19 | 4.19 | dB | gain | string |
| -3 dB bandwidth | maximum gain, receiver current, 800 ohm | 10.58 | 10.58 | 11.20 | kHz | bw | string |
| -3 dB bandwidth at the supply and temperature ends | as above, 1.2 and 1.6 V, 0 and 70 C, at each corner's process and passives | 8.88 | | 12.38 | kHz | bw | string |
| THD, 800 ohm | 0.8 Vpp, worst of A = 1, 9 and 83 | 2.63 | 2.66 | 2.82 | % | thd | string |
| THD, 6 kohm | 0.8 Vpp, worst of A = 0.5, 2.4 and 11 | 0.66 | 0.69 | 0.76 | % | thd | string |
| THD, 800 ohm, 20 mismatch samples | A = 83, 60 nA, tt | 2.32 | | 3.29 | % | thd | string |
| Swing at 10% THD | 800 ohm, maximum gain, ss, 1.2 V, 0 C | | 1.94 | | Vpp | swing | string |
| Swing at 10% THD at 1.1 V | as above at 1.1 V | | 0.97 | | Vpp | swing | string |
| Quiescent supply current | zero input, maximum gain, test mode off, tt | | 95.9 | | uA | iq | string |
| Driver floor at 60 nA peak, lowest driver | maximum gain, 800 ohm | 29.1 | 29.9 | 38.4 | uA | floor | string |
| Driver floor at 60 nA peak, highest driver | maximum gain, 800 ohm | 38.1 | 38.1 | 44.0 | uA | floor | string |
| Driver floor ratio | 60 nA to 5 uA peak against 60 nA, maximum gain, 800 ohm | 1.29 | 1.41 | 1.56 | | floor | string |
| Driver floor ratio at A = 10 and A = 1 | against the maximum-gain floor at 60 nA, 800 ohm | 1.84 | 1.84 | 2.39 | | floor, sweep 1 | string |
| Output common mode against VDD/2 | zero input to about 1.6 Vpp | 1.2 | 2.8 | 5.94 | mV | common | string |
| Output common mode, 20 mismatch samples | tt | | | 6.6 | mV | common | string |
| Zero-input load current | maximum gain | 0.30 | 0.70 | 1.35 | uA | common | string |
| Loop overshoot after small steps | worst loop, IENV at 60 and 357 nA | 2.55 | 3.17 | 3.42 | % | stability | string |
| Start-up settling | supply ramp 0 to VDD in 100 us | 0.45 | 0.74 | 0.74 | ms | startup | string |
| IQUI at the test pin, 20 mismatch samples | 5 to 500 nA, untrimmed, tt | 3.2 | | 14.4 | % error | iqui | string |
| IQUI against IENV²/IGAIN | processor alone, up to 500 nA | 4.8 | 8.9 | 11.7 | % error | qproc | processor extracted |
| IRET against IQUI·IGAIN/IBIAS | processor alone | 10.8 | 10.8 | 14.7 | % error | qproc | processor extracted |
| IGAIN against A·IBIAS/10 | beside the preamp | 8.8 | 11.5 | 20.3 | % error | qgain | processor extracted, preamp schematic |
| IQUI limit | IENV 400 nA, VC = 0 | 1.56 | 1.59 | 1.64 | uA | qproc | processor extracted (`signoff/qprocessor.toml`) |
| Model against the string | 1 kHz gain, 12 VC settings, worst | 0.26 | 0.37 | 0.40 | dB | model | model and string |
| Model output | 60 nA peak, 1 kHz, maximum gain, 800 ohm | 0.938 | 1.021 | 1.082 | Vpp | model | model |

The drivers' floors at 60 nA are 34.0, 38.1, 29.9 and 33.8 uA at tt (pfet and nfet driver of the positive half, then of the negative half), and their spread over the three corners is 29.1 to 44.0 uA (`make curves`). The floor bench runs 800 ohm alone. Into 6 kohm the floor ratio from 60 nA to 5 uA peak is higher, at most 1.91 at ff, 1.6 V, 0 C (floor bench with its receiver at 6 kohm in a scratch copy, at the twelve supply and temperature ends, processor extracted, run outside CI). The worst THD sample and the worst test-pin sample are one sample of 20 each, with fixed seeds.

### Curves

1 kHz gain against VC at the three corners (gain bench, string, `make curves`):

![Gain against VC](gain_vc.png)

Frequency response at maximum gain at the three corners (bw bench, string, `make curves`). At 70 C with slow transistors the response is lower, and its -3 dB point falls to 8.88 kHz at 1.6 V, the lowest of the twelve supply and temperature ends:

![Response at maximum gain](response.png)

THD against input peak at both loads, on the model at tt (`make thd-grid`, model with its tt parameters). The model gives 1.84% at 0.87 Vpp at A = 83, 60 nA and 800 ohm, where the string gives 2.66% at 0.8 Vpp, so it understates the distortion of the preamp halves. The whole grid, with the ss and ff grids, is in `thd_grid_tt.md`, `thd_grid_ss.md` and `thd_grid_ff.md`.

![THD against input peak on the model](thd_grid_tt.png)

Each driver's minimum current over a cycle against the input peak at maximum gain into 800 ohm (floor bench, string, `make curves`):

![Driver floor against input peak](floor.png)

## Test mode

With test_en low the multiplexer's gates are off and the sequencer holds sel low and done low. When the tester raises test_en, the sequencer selects each quantity for DWELL clocks (1024 in the product) and then raises done:

| Slot | Select | tpin carries | Tester |
|---|---|---|---|
| 1 | sel0 | a 1:1 copy of IQUI | forces tpin at VDD/2 through 1 kohm and reads the current |
| 2 | sel1 | a 1:1 copy of IRETP | as slot 1 |
| 3 | sel2 | a 1:1 copy of IGAIN | as slot 1 |
| 4 | sel3 | the output common mode from its own resistor pair across the outputs | leaves tpin at high impedance and reads the voltage |
| end | none | nothing | done is high until test_en falls |

At the tester's 100 kHz clock each slot lasts 10.24 ms and the sequence 41 ms. The unselected copies are parked on a node held near VDD/2, so each copy keeps its operating point while it is not read. To check the processor, step IENV inside the IQUI slot: the test pin then reads IQUI = IENV²/IGAIN, with IGAIN read in the same sequence. The iqui bench does this at two gains with IQUI from 5 to 500 nA and reads within 14.4% in every one of 20 mismatch samples, against 30% allowed.

The sequencer (`rtl/sequencer.sv`) goes through the stock OpenROAD flow for sky130hd (`make flow`). It is constrained at 2 us, five times faster than the tester's 10 us clock, and is judged one Liberty view at a time on the flow's OpenRCX extraction, with a timing derate of 5% early and late:

| Figure | slow (ss, -40 C, 1.28 V) | fast (ff, -40 C, 1.65 V) | fast, hot (ff, 100 C, 1.65 V) |
|---|---|---|---|
| Worst setup slack | 1589.1 ns | 1598.4 ns | 1598.5 ns |
| Worst hold slack | 3.101 ns | 0.459 ns | 0.446 ns |

The routed block has no routing DRC or antenna violation.

The block is 50 x 50 um with 85 cells. The kit has no Liberty below 1.28 V, so the supply's low end of 1.2 V is not characterised. The longest path takes about 11 ns at 1.28 V, so a path ten times slower would still meet the 2 us constraint.

## Processor layout

![The drawn quiescent current processor](qprocessor.png)

The processor is drawn in Magic from the kit's device generators and covers 492 x 243 um (119,600 um2). It is DRC clean in the kit's KLayout deck and in Magic's full rules, and its layout matches the schematic (`signoff run signoff/qprocessor.toml`). Each translinear cell has its loop pairs in two isolated p-wells in A B B A order, and the current copies and the bias bank are interdigitated with their diodes in common-centroid rows with dummies at the ends. Keep the block more than 250 um from the pad ring, because its well taps are up to 11.5 um from a finger. The layout review left two findings open: parallel runs of up to 380 um between matched lines, and an area that about 70,000 to 80,000 um2 would hold.

## Behavioural model

`model/iserend.va` models the string's analog ports for system simulation (the test mode is not modelled). Compile it with OpenVAF (`make` writes `build/iserend.osdi`), and take its parameters at your corner from the model bench, which writes them with a drop-in `iserend` subcircuit into its run folder (`signoff sim signoff/iserend.toml model --corner tt`, file `model_params.spice`).

| Parameter | tt | ss | ff | Meaning |
|---|---|---|---|---|
| aw_p, aw_n | 0.564 | 0.541 | 0.619 | gain of each half at VC = 0 |
| kappa_p, kappa_n | 0.879 | 0.874 | 0.881 | source coefficient of the gain law |
| epsilon_0, epsilon_v (each half) | 0.967, 0.521 /V | 0.968, 0.598 /V | 0.966, 0.604 /V | power of the half's current about its idle |
| iknee_p, iknee_n | 43 uA | 34 uA | none seen (1 mA) | knee of the preamp's output device |
| ksplit | 1.093 | 1.047 | 1.230 | halves' product against IQUI² |
| cin | 2.36 pF | 2.65 pF | 1.82 pF | input node capacitance for the string's bandwidth |
| bmirror | 98.1 | 98.0 | 98.4 | output mirror gain at idle |
| vknee_p, vknee_n | 66, 76 mV | 65, 75 mV | 69, 78 mV | drivers' headroom knees at 1 mA |

The two halves' laws agree to every digit shown, as they should with one shared source node. IGAIN's ratio of 1/10, the 1.5 uA limit, the reference envelope of 60 nA and the common-mode conductance of 1 mS are the design's values, not measured. The model's THD is lower than the string's (see the THD curve), and its power law is fitted only above the idle current, so take its small half and the drivers' floor from the string's figures.

## Rows not met

These rows are not met on the present design. Each binding row stays in `signoff/pending` with its reason, and the attempts made on it are recorded with the design. The two stretch rows are printed by every run and gate nothing.

| Row | Limit | Best figure |
|---|---|---|
| THD at 0.8 Vpp into 800 ohm | at most 2% | 2.63% (ss), 2.66% (tt), 2.82% (ff) |
| THD at the worst 800 ohm point, 20 samples | at most 2% | 3.29% worst sample |
| Driver floor at A = 10 and A = 1, 800 ohm | at most 2 | 1.84 (tt), 2.13 (ff), 2.39 (ss) |
| IQUI against its law, processor alone | at most 10% | 11.7% (ss) |
| IRET against its law, processor alone | at most 10% | 14.7% (ff) |
| IGAIN against the halves' gain | at most 10% | 20.3% (ff) |
| Bandwidth, stretch | at least 12 kHz | 10.58 kHz (tt) |
| Swing at 1.1 V, stretch | at least 1.6 Vpp | 0.97 Vpp |

THD into 800 ohm is out of reach with this gain law. The preamp's output device runs at A times its input's density and leaves weak inversion near 10 uA. Keeping it there would take about 10 pF of gate on the preamp half's 4 nA input node, whose impedance of about 8 Mohm would then put a pole near 2 kHz.
