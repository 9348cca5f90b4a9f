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
     - breaks bandwidth at ff
     - The budget is kept at ff, 70 C. The corner run is pending.
     - bw at ff (pending)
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
     - 4.2 uA for the processor alone in the qproc bench at tt. The iq bench gives 116.9 uA for the string.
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
