Design review
=============

The plan of the string was reviewed before design by readers who had only the specification and the plan. Each finding is listed below with the fix that the first-cut circuits carry and the bench or run that covers it. A second reading of the plan added the cases at the end of the table. Where a fix is not yet proven, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The negative half stacked a mirror diode, both splitter devices and the preamp diode, which needs 1.35 to 1.47 V at ss, 1.2 V, 0 C and 5 uA.
     - breaks floor
     - The positive half sinks straight into the preamp diode. The negative half leaves through a conveyor whose input sits about 0.2 V under vdd, and the inversion of the output stage is made at A*I.
     - floor at tt; ss headroom still open (pending)
   * - 2
     - The output device leaves weak inversion at 200 times the input density, so A falls short of the plan.
     - breaks function
     - The preamp output device is half the input device, and both are wide enough for 25 and 100 nA per square at the peaks. Maximum gain is the VC27 at which A*B is near 10^4 at tt, 0.166 V.
     - func, gain
   * - 3
     - IQUI reaches 14 to 28 uA at low gain.
     - breaks thd at low gain
     - TL1's output is limited near 1.5 uA.
     - thd at A = 1 and 0.5, iqui
   * - 4
     - The x100 pfet mirror diode leaves 0.04 V for the preamp output at ss.
     - risks swing
     - Each mirror input is held by a common-gate loop (the gate of the mirror swings freely), and the preamp output device has its source on vss.
     - swing (ss, pending)
   * - 5
     - The inversion mirror at 4 nA made a 13 to 15 kHz pole in one half.
     - risks bandwidth
     - The inversion is made in the output stage at A*I.
     - bw
   * - 6
     - The bandwidth budget was worked at 27 C.
     - breaks bandwidth hot
     - Closed at ff alone, hiding 6.94 kHz at ss, 70 C. Preamp half at L = 0.5 halves the input nodes' gate: 8.88 kHz worst.
     - bw, bandwidth_crossings
   * - 7
     - One VC node for both halves lets the large half move the small half's gain.
     - risks floor
     - Each half has its own source node, held at VC by its own amplifier and sink.
     - floor, stability
   * - 8
     - A common-mode loop acting on mirror gains scales the floors.
     - breaks floor
     - The loop only steers a bounded current (+-25 IRET) into both terminals.
     - floor
   * - 9
     - IRET as the loop bias moves the loop's crossover 35 times.
     - risks stability
     - The error amplifier runs on IBIAS. IRET only sets the injectors.
     - stability (pending)
   * - 10
     - The swing budget had no margin.
     - no margin
     - Drivers sized for 1.04 mA at 0.15 V. Swing is the waveform's Vpp at 10% THD.
     - swing (pending)
   * - 11
     - The THD gains were unnamed.
     - bench
     - 800 ohm at A = 1, 9, 83 and 6 kohm at A = 0.5, 2.4, 11.
     - thd
   * - 12
     - CI time was short by 3 to 5 times.
     - schedule
     - DWELL is 32 clocks in the benches, IENV is stepped inside the IQUI slot, and the circuit fault aims at the gain bench.
     - CI run time
   * - 13
     - The sequencer and the faults were placed away from their parts.
     - schedule
     - The sequencer, its benches and its fault land with the string.
     - seq, faults
   * - 14
     - Step 2 may not fit its time.
     - schedule
     - Kept as a risk.
     - none yet
   * - 15
     - Small IQUI-chain copies fail the mismatch row in half the draws.
     - risks iqui
     - TL1's loop devices and the IENV, IGAIN and IQUI mirrors are 100 um2 or more. The gain simulator copies the preamp half, whose diode and output device are 50 and 25 um2.
     - iqui, 20 samples
   * - 16
     - The processor budget was undercounted.
     - budget
     - 3.6 uA for the rebuilt processor alone in the qproc bench at tt. The iq bench gives 98.4 uA for the rebuilt string (116.9 uA for the first one).
     - iq
   * - A1
     - The floor rises up to nine-fold below maximum gain under the square-root envelope contract.
     - breaks the quiescent-control aim
     - The benches use IENV = 60 nA (1 + A Ipk / 400 nA)^(1/4), unchanged at maximum gain. Floor cases at A = 1 and 10 are not yet run.
     - pending ``floor_low_gain``
   * - A2
     - Gain mismatch between the halves breaks 2% THD, and THD is never run with mismatch.
     - risks thd
     - Not fixed. Each half's source node follows VC through its own amplifier, whose offset acts directly on that half's gain (1 mV is 4%).
     - pending ``thd_mismatch``
   * - A3
     - The injectors' range does not grow with the n/p mismatch current.
     - risks swing and thd
     - Not fixed. The range is +-25 IRET per terminal.
     - pending ``cm_range_mismatch``
   * - A4
     - The VCM test slot hangs the tester on the loop's sense node.
     - risks stability in test
     - Fixed. The test pin reads its own resistor pair across the outputs, outside the loop.
     - iqui (test mode run)


Review of the first string
--------------------------

The first string was reviewed after it ran at tt, ss and ff. Each finding was checked in a short run before a circuit was changed. The table gives what the check found, the fix that was built and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 34 18

   * - #
     - Finding as checked
     - Severity
     - Fix taken
     - Covered by
   * - S1
     - The first stability deck read the receiver voltage (L di/dt of 10 mH) and divided by a small final change, 3718% at tt, while the receiver current had no overshoot (stability, tt).
     - bench measures the wrong quantity
     - Each step is seen on its own loop: receiver and driver currents for input steps, supply and the processor's IQUI and IRET outputs for envelope steps, both preamp source nodes for VC steps, the control node and the output common mode for a common-mode kick. A response under five times its ripple reads 1000%.
     - stability at tt, ss and ff
   * - S2
     - Confirmed. Free operating point 0.09 to 0.12 V of common mode, 0.23 to 0.34 V in a transient at ss. The main cause found was the kit's corner shift on nf=100 drivers, then drain voltages and the XIBN/XIBC residue.
     - breaks swing, startup, own common-mode rows
     - Unit mirrors written as m=N, the n input regulated on a fixed low node, the inversion cascoded at nine units, the loop acting on both n gains together (design failures, common-mode loop).
     - common_mode at every corner, common_mode_mismatch in 20 samples, swing at ss
   * - S3
     - Confirmed: 100 (In - Ip) at the preamp outputs read -22.5, -22.8 and -20.6 uA at tt, ss and ff. A second cause was found: the input idled 42 to 145 mV away from the source's VDD/2 return, and each 10 mV is about 1 uA at the load.
     - raises IQ, offsets the receiver
     - A servo holds the splitter's middle node, and so the input, at VDD/2. The conveyor's copy is cascoded to its diode's drain level, its bias cut and its bias pair drain-matched and cascoded.
     - zero_input_load at every corner
   * - S4
     - Confirmed: at ss, 1.2 V, 0 C, 1.5 uA asked gave 24.7 nA with the pin at 1.1995 V. pfet_01v8 needs 0.86 to 0.93 V of Vsg there, so the stack cannot fit with it.
     - breaks driver_floor at ss
     - The four loop devices sit on a common bulk at the middle node (the nfets in an isolated p-well), and the pfet pair is pfet_01v8_lvt with its gates on the servo. The pin sits near 1.0 V at ss with 1.5 uA.
     - floor at ss, crossings
   * - S5
     - Confirmed in kind: the simulator's drain sat at 0.18 to 0.71 V against the preamp output's 0.55 to 0.73 V, and it was 3 to 21% off a loaded half. The supply was 116.9 uA at tt.
     - thin margin on quiescent
     - The simulator is an instance of preamp_half on the halves' own source node, with its output held at vmid by a copy of the output stage's common gate. The budget bench gives the supply by block.
     - processor_igain, quiescent, budget
   * - S6
     - Confirmed, with a wider cause: the lvt slope factor rises from 1.30 below 0.2 nA per square to 1.43 at 10, so wider or longer output devices help little. Holding XMOUT under about 2 nA per square at 10 uA needs about 10 pF of gate against the 3.9 pF budget of the 4 nA input.
     - breaks thd
     - No fix within the bandwidth budget. The halves now share one low-impedance source node, which removes the 24% sigma of gain difference between them. The row stays pending with its figure.
     - thd, pending
   * - S7
     - Confirmed: IQUI 20.7, 93.9 and 67.4% off in the qproc bench, IRET 21.7, 29.5 and 59.7%.
     - breaks the quiescent law
     - Equal cascodes on all four loop drains, TL pairs in their own p-wells, cascoded copies (design failures, processor accuracy). IQUI 9.1, 12.3 and 4.7% off at tt, ss and ff.
     - processor_iqui, processor_iret, pending where missed
   * - S8
     - Confirmed: at ss the first string settled into the railed state and passed.
     - bench cannot fail a wrong end state
     - The bench reads 13 ms unless the ramped run ends within 25 mV of VDD/2 and within 10% of the supply of a run started at the operating point.
     - startup at every corner
   * - S9
     - Confirmed: make exited with an error on a missed row.
     - first use
     - make prints the results table and exits 0 unless a bench gave no figure. make test stays the gate.
     - make, make test
   * - S10
     - Confirmed: the ends sat at about 4.7 nA and 490 nA at tt.
     - bench range
     - The bench reads IGAIN first and aims the envelope at 4.5 nA to 550 nA, and fails when the ideal IQUI does not reach below 5 nA and above 500 nA.
     - iqui, 20 samples
   * - R1
     - The floor cases at A = 10 and A = 1 were not run.
     - target contradicts the plan
     - The floor bench sweeps A = 10 and A = 1 at 60 nA, 600 nA and 5 uA against the maximum-gain reference, with the gain-aware envelope.
     - floor_low_gain
   * - R2
     - The processor's IQUI chain areas were checked in the rebuilt cell.
     - risks iqui after a resize
     - The IENV diode and its copies and TL1's loop devices are 200 um2 or more, the IGAIN and IQUI copies 100 um2 or more.
     - iqui, 20 samples
   * - R3
     - Confirmed by three designs: a class-A injector could not cover the n/p mismatch, whose sigma was 5.2% per half at idle density.
     - breaks quiescent or common mode
     - The loop acts on both n gains together (up to +-25%) by steering a copy of XP3 into nn, at 1.7 uA of idle current. IRET sets a small standing part of the steered current at a ratio of one.
     - common_mode_mismatch, floor
   * - R4
     - The IENV step was seen only on the supply.
     - bench can pass a broken loop
     - The envelope cases also observe the processor's IQUI output and IRET outputs.
     - stability at every corner


Review of the repairs
---------------------

The changes of topology were reviewed before they were built, by readers who had only the specification, the plan, the earlier reviews and the proposals. The output stage and the splitter were each proposed three times. P findings are on the first proposals, Q on the second output stage and V on the third splitter and preamp. The plan is changed as these rows say: the splitter's pfet pair is pfet_01v8_lvt, the common-mode loop acts on both n gains instead of injecting at the outputs, and the splitter, preamp and processor share the preamp's source node vs.

.. list-table::
   :header-rows: 1
   :widths: 4 32 10 34 16

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - Output stage, first proposal: one half's n/p ratio had sigma 14.6% in 20 samples, against injectors of -3% to +1% of the drivers.
     - breaks common mode
     - The loop acts on the n gains instead of injecting at the outputs (Q3).
     - common_mode_mismatch
   * - P2
     - A pfet common gate on the n input cannot lift gn above nn; nn stayed at XN1's own Vgs.
     - risks swing
     - nfet common gate on a fixed low nn (Q1).
     - swing at ss
   * - P3
     - At ss the common mode sat 74 mV high because one half idled at 0.3 to 0.5 uA upstream.
     - risks swing
     - Equal halves upstream (S3, S4) and the n-gain loop.
     - common_mode
   * - P4
     - The splitter's follower-driven conveyor overshot 49 to 72% for In from 60 nA to 5 uA.
     - breaks stability
     - The follower was dropped. The conveyor is the landed common-gate form, cascoded, with a capacitor across XMC.
     - stability
   * - P5
     - The first servo could not drive the pfet gates below 0.245 V at ss, so it railed above 13 nA; the figures were taken with an ideal stand-in.
     - breaks S4
     - Two-stage transistor servo with a pfet_01v8_lvt input pair.
     - floor at ss
   * - P6
     - At +5 uA, 135 nA and ss the split product fell to 0.09 of IQUI^2.
     - breaks driver_floor
     - Loop devices at L = 1 and matched drains, XMP as four units of 400/0.5 (V1).
     - floor at ss
   * - P7
     - The zero-input load current was -20.6 uA at ff and the copy 5.9% high at tt.
     - breaks zero_input_load
     - Cascoded copy, smaller bias, drain-matched bias pair (V6).
     - zero_input_load
   * - P8
     - A lifted output source spread the gain by 5.0 dB across corners at a fixed VC.
     - breaks function at ss
     - Dropped; the landed gain law spreads about 1.6 dB.
     - func, gain
   * - P9
     - The two landed preamp halves' gains differed with sigma 24% in 20 samples.
     - breaks thd_mismatch
     - One shared source node, held by a flipped voltage follower trimmed by the VC amplifier; sigma about 2% in 20 samples.
     - thd, stability
   * - P10
     - The three proposals quoted three op voltages.
     - interface
     - op and on are held at vmid by XMC at a constant 5.5 nA from a replica; the processor copies the same parts.
     - processor_igain
   * - P11
     - The processor's IQUI limit stopped near 730 nA.
     - breaks floor_low_gain
     - 1:1 IQUI mirror and the limit on TL1's follower; 1.54 to 1.63 uA.
     - qproc
   * - P12
     - IQUI 22.6% off at ss and IRET 59.4% at ff; TL2 and TL3 saw 1 nA.
     - breaks processor rows
     - Cascodes on all four loop drains, TL2 and TL3 fed 2 IQUI and 2 IBIAS.
     - processor_iqui, processor_iret
   * - P13
     - A quarter-current IQUI mirror settled in 267 us at 5 nA.
     - bench
     - No quarter-current mirror on the IQUI path; 43 to 58 us.
     - iqui
   * - P14
     - IRET had no use once the injectors went.
     - interface
     - The ports stay; IRET sets a standing part of the common-mode actuator at a ratio of one, costing 0.18 uA at idle.
     - iq
   * - P15
     - The splitter loop uses pfet_01v8_lvt where the plan's table named pfet_01v8.
     - requirement
     - Kept, because pfet_01v8 would need its gates below vss at ss with 1.5 uA. The specification names device types only for the processor's loops.
     - this table, README
   * - P16
     - The splitter left 0.12 V to the IQUI output, which asked for 0.25 V.
     - interface
     - The output device carries its current within 2% at 0.15 V; the pin sits near 1.0 V at ss.
     - qproc, floor
   * - Q1
     - No level-shifting follower on the n side works at both ss full drive and ff idle.
     - breaks swing
     - Follower removed, gn on the common gate's drain, nn from an IBIAS diode.
     - swing at ss
   * - Q2
     - The p input loop overshot 59% at idle with 0.35 pF on op.
     - breaks stability
     - 1 pF from op to gp and from nn to gn.
     - stability
   * - Q3
     - Three sigma of the n/p mismatch needed about three times the injectors' range.
     - breaks common_mode_mismatch
     - The n-gain actuator.
     - common_mode_mismatch
   * - Q4
     - The loop railed at full drive without mismatch.
     - risks swing
     - Follows from Q3.
     - common_mode
   * - Q5
     - 24 times IRET in the injectors added 0.48 uA of range for 2 uA of idle and 100 uA at overload.
     - budget
     - IRET at a ratio of one.
     - iq
   * - Q6
     - At ff XMC leaves saturation and op sits 66 mV above vmid.
     - interface
     - Stated; the processor's copy uses the same parts and sits the same way at maximum gain.
     - processor_igain
   * - Q7
     - The proposal's idle figures carried an 11% error of the bench's own mirrors.
     - bench
     - The idle current is taken from the budget bench of the string.
     - budget
   * - Q8
     - No loop of the stage had been stepped.
     - bench
     - Every loop was stepped at idle and full drive in the three corners.
     - stability
   * - V1
     - The negative half's floor ratio was 2.58 at ss and 2.05 at tt.
     - breaks driver_floor
     - XD2 and XMP as four units of 400/0.5 and XDR on the source node.
     - floor
   * - V2
     - XDR on the VC input would pull IQUI through the 10 kohm VC source.
     - interface
     - XDR's source on the preamp's shared node vs, through a vs port.
     - gain, floor
   * - V3
     - THD at ss from splitter and preamp alone was about 2.06% at 60 nA.
     - breaks thd
     - None within the bandwidth budget (S6); the row stays pending.
     - thd
   * - V4
     - The preamp alone spreads 1.61 dB at a fixed VC.
     - budget
     - The function row is the check; ss is 0.5 dB under tt.
     - func
   * - V5
     - A second source driver in the gain simulator added an offset of sigma 3 mV.
     - interface
     - The simulator sits on the halves' own source node (the processor's vc port carries vs).
     - processor_igain
   * - V6
     - The zero-input load current had sigma 9.3 uA in 20 samples from the conveyor's bias.
     - budget
     - Larger bias pair and copy devices; the 2 uA target is held at the corners.
     - zero_input_load
   * - V7
     - The input-node figure was taken without the source's 1 pF.
     - bench
     - The benches carry the 1 pF.
     - bw
   * - V8
     - pfet_01v8_lvt in the splitter.
     - requirement
     - Recorded here (P15).
     - this table

Review of the drawn processor
-----------------------------

The drawn processor was reviewed against the specification's matching words and the plan, from the script, both schematics, Magic's extraction and renders of the GDS, with no simulation. Every unit count in the extraction equals the schematic's, and the extra devices are dummies whose drain, gate and source share one net. L findings are on this review. The rows marked open are listed in the README under the layout and stand as the first things to change.

.. list-table::
   :header-rows: 1
   :widths: 4 32 10 34 16

   * - #
     - Finding
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - Each loop well's end dummies are separate devices on their own diffusion, 0.27 um from the array, so both end fingers, which are always XN1 (XN2 in the other well), see a diffusion edge at 0.29 um.
     - should be fixed
     - Fixed: each well is one generated device of 22 fingers, and the end dummies abut the array on shared diffusion at its pitch, with gate and outer strip on the A drain they share (d1 or d2) and bulk on the well. Every loop finger now extracts with the same diffusion areas.
     - lvs, processor_iqui, iqui_accuracy
   * - L2
     - The IQUI mirror was common-centroid only across two clusters 160 um apart, with one dummy at the n-well's edge.
     - should be fixed
     - Fixed: the two clusters sit side by side as one mirror-symmetric array of 70 units, with two dummies at each end.
     - processor_iqui, iqui_accuracy
   * - L3
     - In the gain_g array TL1's copy (igain1) sat 11 um off the centre and TL2's on it.
     - note
     - Fixed: igain1 is the centre unit, TL2's and TL3's copies flank it.
     - processor_igain
   * - L4
     - XPGI, the bank unit that feeds the gain simulator IBIAS/10, sits in the gain section about 200 um from the bank's centroid, in another n-well.
     - should be fixed
     - Fixed: XPGI is unit 5 of the bank, between the V and E units at the centre of bank row 1, in the bank's n-well and 37 um from its centroid. With the V/E pair split around it, all six bank kinds share one centroid. gain_in rises from XPGI to its pad on metal3 and crosses the channel on a track of its own, and bias_p no longer leaves the mirrors.
     - processor_igain
   * - L5
     - The two IRET mirrors are drawn in different rows and surroundings; the p side has the test copy, the n side nothing in its place.
     - note
     - Open. Their outputs feed the output stage at a ratio of one as a standing part of the common-mode actuator, which the common-mode rows hold.
     - common_mode, processor_iret
   * - L6
     - A net tied off by signoff with 1e15 ohm.
     - note
     - It is the body of the metal strap RSA, which Magic extracts as a node of its own with 4 fF of wiring capacitance. RSA itself joins vs and the half's source.
     - lvs
   * - L7
     - The p-well to deep n-well junction puts about 173 fF from each translinear cell's p and q to vdd, against 10 fF estimated.
     - note
     - It is equal on p and q and small against x (2.3 pF) and y (1.15 pF). The stability bench holds every loop on the extraction at tt, ss and ff.
     - stability
   * - L8
     - Long parallel metal: ienv_x beside ienv_u (46 fF), iretn beside iretp, outputs beside their own mirror gates in the mirror rows (55 to 66 fF).
     - should be fixed
     - Open. The couplings are small against the pF gate and compensation loads; shorter tracks come with a tighter floorplan (L10).
     - stability
   * - L9
     - The loop wells' worst tap distance is 11.5 um. The kit's rules allow 15 um, but 6 um within 250 um of the pad ring.
     - note
     - The block must be placed more than 250 um from the pads, or get taps inside the loop arrays.
     - drc
   * - L10
     - The floorplan covers 24% of its 119,600 um2 with devices, and the channel alone is 22,000 um2. Port tracks run back to the left edge.
     - should be fixed
     - Open. Placing TL1 over the IENV and IQUI groups and each port's pad beside its group would bring the block to about 70,000 to 80,000 um2.
     - area in the README
   * - L11
     - The top cell chose its track order by a constraint sort with a search over upper-row shifts, which reads as a general router.
     - should be fixed
     - Fixed: the track order is a fixed list for this cell's 27 nets, and the script stops if a stub from below would cross one from above.
     - make layout

Review of the model, the flow and the datasheet
-----------------------------------------------

The Verilog-A model, its command bench, the THD grid, the sequencer's flow and the datasheet were reviewed from the files and the logs of a full signoff run, with no simulation, against the specification's words on the model and the plan's laws. M findings are on this review. The fixes were checked with the model bench at the three corners, the flow bench and the planted fault in a copy at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 32 10 34 16

   * - #
     - Finding
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - The model was compared at zero input only. At the function condition it gave 1.23 Vpp at tt against the string's 1.00, because each half's law turned about its present idle, which rises with IENV, so its gain never fell with the envelope.
     - wrong figure
     - Fixed: the law turns about the idle that a reference envelope of 60 nA gives, so the gain falls as a power of the idle when IENV rises. The bench also runs the function deck on the model: 1.022, 0.929 and 1.135 Vpp against the string's 1.002, 0.918 and 1.130.
     - model (vout_pp)
   * - M2
     - IGAIN's ratio, the 1.5 uA limit and the common-mode conductance are constants, and cin is fitted to the string's bandwidth, while the documents said that every parameter came from a block bench.
     - wording
     - Documents corrected. The ratio and the limit are the processor's design values, cin stands for the string's dominant pole and carries the processor's error at maximum gain, and the conductance is the model's own. gcm is now written on the card.
     - README, datasheet
   * - M3
     - The half bench drove and read only the positive half, so a fault in the negative half could not reach the model, and the power law is fitted above idle only.
     - wrong law
     - Fixed for the halves: each half is driven and read on its own and has its own law. The fit below idle is open, so the datasheet sends the reader to the string for the small half and the floor.
     - model, planted fault
   * - M4
     - The planted fault moved no figure of the model. It was caught only because the model took one half's law for both.
     - should be fixed
     - Fixed with M3: the model follows the broken half (gain at maximum 141.18 to 135.2 dB, output 0.51 Vpp at tt), and the function row catches the fault on the string.
     - faults
   * - M5
     - A driver past its rail gave an exponential reverse current.
     - minor
     - Fixed: the knee term takes the headroom from zero upwards.
     - thd-grid
   * - M6
     - One mirror gain serves source and sink, while the forced knee sweep shows 0.96 against 1.24 mA.
     - note
     - Not changed. With the outputs forced the common-mode loop is open and leaves the n gain at an end of its range. In closed loop the loop sets the n gain to the p gain, which the bench's B reads.
     - common_mode
   * - M7
     - The first gain measurement of each setting ran at the previous setting's idle.
     - minor
     - Fixed: the idle returns to its formula at each setting before the measurement.
     - model
   * - M8
     - Unused parameters in the output bench.
     - minor
     - Removed.
     -
   * - M9
     - The grid's text called every bold cell far above 0.8 Vpp clipping, though its points near 1 Vpp keep several knees of headroom.
     - wording
     - Text corrected: only the cells near the supply run out of headroom.
     - thd-grid
   * - M10
     - A missed model row was not written into the grid's files.
     - minor
     - Fixed: the grid's header then says that the model misses its row, with the figure.
     - thd-grid
   * - M11, M12
     - The datasheet called the 2 us constraint five times the tester's period, and the derate a property of the extraction.
     - wording
     - Corrected.
     - datasheet
   * - M13
     - Hold was judged at ff and -40 C only, outside 0 to 70 C, and the kit has a view at 100 C.
     - minor
     - Fixed: the script also judges the hot fast view (hold 0.446 ns there, the worst of the three).
     - flow
   * - M14 to M16
     - The datasheet's idle figure of 40 uA, the node named for the THD limit, one rounded gain and the model's "always low" claim.
     - wording
     - Corrected from the run's figures.
     - datasheet, README
