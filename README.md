# iserend

iserend is the receiver driver of a behind-the-ear hearing aid on SKY130. It takes the front end's signal current (60 nA to 5 uA peak) and drives a balanced receiver of 800 ohm to 6 kohm from one zinc-air cell (1.2 to 1.6 V, 1.3 V nominal, 0 to 70 C). The string works in current mode and in class AB: a translinear phase splitter divides the input into two halves whose product is IQUI^2, a source-controlled current-mirror preamplifier sets the gain, and a bridged class-AB mirror stage drives the receiver. A translinear processor computes IQUI = IENV^2/IGAIN, which is meant to hold the output drivers at a fixed low floor at every input level and gain. So far the floor has been checked at maximum gain only: from 60 nA to 5 uA peak each driver's minimum stays within a factor of 1.6 of its 60 nA value at tt (floor bench). A transmission-gate multiplexer and a small sequencer bring copies of IQUI, IRET, IGAIN and the output common mode to one test pin.

The design follows the paper "Fully Integratable Class-AB Rear-End with Smart Quiescent Current Control for a General-Purpose Hearing Aid Chip" (van der Woerd, Serdijn, Davidse, van Roermund), translated into subthreshold MOS loops of nfet_01v8_lvt and pfet_01v8.

```
 IIN ──► phase_splitter ──Ip──────────────► preamp (xA) ──A·Ip──► output_stage (x100) ──► OUTP ┐
          Ip·In = IQUI²  ──In──► conveyor ──►   own VC node ──A·In──►  bridged class AB    ──► OUTN ┘ receiver
              ▲ IQUI                             ▲ VC                  ▲ IRETP, IRETN      │ VCM (own pair)
 IENV ──► qprocessor ────────────────────────────┴── gain simulator    │                   ▼
 IBIAS ─►  TL1: IQUI = IENV²/IGAIN (limited)     TL2, TL3: IRET ───────┘        test_mux ──► TPIN
 VC ────►  copies of IQUI, IRET, IGAIN ───────────────────────────────────────►   ▲ SEL[3:0]
                                                              sequencer ───────┘ (TEST_EN, CLK, RST_N → DONE)
```

## Results

Every figure below comes from the transistor netlists of the schematics (nothing is drawn yet), from `signoff run signoff/iserend.toml` with the bench named. The corners are tt (1.3 V, 27 C), ss (1.2 V, 0 C, high R and C) and ff (1.6 V, 70 C, low R and C). Maximum gain is VC27 = 0.166 V, where the string gives A·B close to 10^4 at tt (func reads 0.936 Vpp, so A·B = 9,750).

| Row | Limit | tt | Worst over tt, ss, ff | Bench | Status |
|---|---|---|---|---|---|
| Output at 60 nA peak, maximum gain, 800 ohm | at least 0.8 Vpp | 0.936 Vpp | 0.936 Vpp (tt) | func | met |
| Gain span | at least 40 dB | 47.0 dB | 46.6 dB (ff) | gain | met |
| Smallest gain step | at least 0 dB | 3.80 dB | 3.76 dB (ff) | gain | met |
| -3 dB bandwidth at maximum gain | at least 8 kHz (12 stretch) | 21.2 kHz | 19.3 kHz (ss) | bw | met |
| THD at 0.8 Vpp, 800 ohm and 6 kohm | at most 2% | 2.92% (800 ohm), 0.70% (6 kohm) | 4.33% (ss, 800 ohm) | thd | missed, pending |
| Swing at 10% THD, ss, 1.2 V, 0 C | at least 1.6 Vpp | | 1.16 Vpp (ss) | swing | missed, pending |
| Quiescent supply current | at most 120 uA | 116.9 uA | | iq | met at tt |
| Driver floor ratio, 60 nA to 5 uA peak | at most 2 | 1.60 | 7.92 (ss) | floor | met at tt and ff, pending |
| IQUI at the test pin, 20 mismatch samples | at most 30% | 19.8% worst of 20 samples | | iqui | met |
| Step overshoot of the loops | at most 20% | 3718% | 3718% (tt) | stability | missed, pending |
| Start-up settling | at most 10 ms | 0.14 ms | 0.18 ms (ss) | startup | met |
| Sequencer bench failures and unknown outputs | 0 | 0 and 0 | | seq (Icarus) | met |

Rows that are not met, and the parts of the specification that are not built yet (the Verilog-A model, the sequencer's flow, the processor layout and their faults), are listed in `signoff/pending` with their best figure and reason. The design failures met so far are in `doc/failures.md`, and the review of the plan in `doc/design_review.rst`.

## Set-up

On a fresh machine of the project's kind, from the repository's root:

```
bash .ci/install && make        # install the Debian packages, build, run the main benches at tt
make test                       # the Tcl tests, then signoff run on every configuration
```

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog 13, Yosys, tclsh with tcltest, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

While designing, run one bench at one corner, for example `signoff sim signoff/iserend.toml func --corner tt`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| iin | in | signal current from the front end, 60 nA to 5 uA peak |
| ienv | in | envelope current, 60 nA at zero input |
| ibias | in | bias current, 90 nA |
| vc | in | gain control, 0 to 0.166 V at 27 C, PTAT |
| outp, outn | out | receiver terminals |
| tpin | in/out | test pin: reads copies of IQUI, IRET and IGAIN forced at VDD/2, or the output common mode |
| sel0 to sel3 | in | test selects from the sequencer, one-hot, all low in normal use |
| vdd, vss | supply | one zinc-air cell |

The sequencer (`rtl/sequencer.sv`) has the ports clk, rst_n (asynchronous, active low), test_en, sel[3:0] and done. With test_en high it selects IQUI, IRET, IGAIN and then VCM for DWELL clocks each (1024 in the product, 32 in the transistor benches) and then raises done. test_en low clears it.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and the top level `iserend` |
| benches | ngspice decks, one for each row, and the driver-floor measurement in Tcl |
| rtl, tb | the sequencer, its Icarus testbenches and its ngspice co-simulation fragment |
| signoff | the locked limits, the configuration and the pending list |
| tests | tcltest tests of the floor measurement, their inputs, and the planted faults |
| doc | design review and design failures |
