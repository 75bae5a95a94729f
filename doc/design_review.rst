Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working by
hand from the requirements and the plan. A second reading of the plan and the specification
added the case listed as S1. The review of the first cut found the cases C1 to C6, and a
reading of the waveforms of a signed-off CI run found C7 to C13. Each case is kept here with
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The off discharge switch (gate 0 V, drain on vout at 7.5 to 8.1 V) read 136 to 147%
       when gate to drain was rated at 5.5 V.
     - high
     - Ratings as the kit documents them: gate to source 5.5 V with the source taken as the
       lower terminal of an nfet and the higher of a pfet, drain to source 10.5 V, bulk to
       source 5.5 V. Gate to drain is judged by the drain rating.
     - Known-answer tests of the stress measurement (tests/cases/stress): off nfet at 8.1 V
       reads 77.1%, 6.0 V gate reads 109.1%, drain and source swapped read the same.
       Regulation bench at 2.0 V at every corner names the device that sets stress_pct.
   * - R2
     - Only vout was discharged at disable. V1 to V5 kept about 95 pC for milliseconds, so a
       re-enable started warm and the self-test count depended on the off time.
     - high
     - Pull-downs on V1 to V5 driven with the vout switch.
     - Discharge bench prints residual_v from regulated levels at every corner, held below
       0.5 V by the project row residual_block. Restart run recorded in doc/runs.rst: the
       second start-up is faster, a listed miss (restart_match in signoff/pending).
   * - R3
     - The Favrat switches cut off once a stage step falls below the pMOS threshold, so
       start-up is charge-limited and slower than a resistive model predicts.
     - high
     - Start-up budget from the charge bound (55 us at ss_cold, extracted). pMOS at
       L = 0.5 um. The model gets a per-stage packet limit from a second pump run.
     - Pump bench prints iout_low_ua at 2.5 V beside iout_ua at 8.0 V at every corner.
       Model bench startup_error_pct at every corner, 0.03 to 4.9% on the extracted pump
       (doc/model.rst).
   * - R4
     - Comparator kickback landed on vref (10 kOhm and its gate only) and moved the trip by
       up to 0.6 V across corners. A 25-unit divider could centre it only in 0.3 V steps.
     - medium
     - A MIM on vref at the comparator equal to the tap's capacitance (1.25 pF). A 50-unit
       divider.
     - Trip bench with vref through 10 kOhm at every corner. Nominal trip_v spread recorded
       in doc/runs.rst.
   * - R5
     - The divider compensation ignored the string's body capacitance and the tap load, so
       the tap lagged on the 0.8 V/us first ramp at ff and vout overshot.
     - medium
     - Compensation sized against the loaded tap, leaning towards an early trip.
     - Trip bench prints trip_fast_v at 0.8 V/us. Regulation vout_max_v includes the first
       trip. Fast-corner regulation with test mode on recorded in doc/runs.rst.
   * - R6
     - A stacked class-AB control and a native pair with a pMOS mirror load had no headroom on
       thick-oxide devices at ss_cold.
     - medium
     - Class-AB loop holding one gate-source voltage plus saturation voltages, wide-swing
       mirrors, native nMOS pair for the tap and pMOS pair for the bottom rail.
     - Buffer and buffer_startup benches at every corner, error_mv over 40 seeds.
   * - R7
     - A trip latch holding 1 when en rises makes the sequencer record a first trip after one
       or two cycles.
     - medium
     - The trip latch is cleared while en is low. The sequencer counts to the first rising
       edge of the synchronised trip after it has read 0.
     - Regulation bench starts with the latch preset to 1 (.ic) and measures start-up to the
       first rising trip. The selftest bench (doc/selftest.rst) runs the cases
       trip_high_at_enable and clock_after_enable among its 19, held to 0 failures by the row
       selftest_failures. The planted fault tests/faults/stale_trip_armed.patch arms the count at
       the en rise and is caught by that row.
   * - R8
     - The CI budget counted only the regulation and mismatch runs.
     - medium
     - A whole-circuit transient within 2.5 minutes and a mismatch seed within 3 s on one
       thread. Faults aim at short benches.
     - CPU and wall time of each bench from the CI run in doc/runs.rst.
   * - S1
     - At disable with equal switches, v5 (about 4 pF) reaches 0 V while vout (about 12 pF)
       is still near 5.7 V, and stage 6 sees about 5.7 V gate to source. The ratings figure
       left disable out.
     - medium
     - The vout switch has three times a node switch for three times the capacitance, so
       every node falls at about the same rate and no stage is left with a large step either way.
     - stress_pct of the regulation bench covers the disable from regulation, and the restart
       run's stress covers a 1.5 us disable and a warm re-enable.
   * - C1
     - CI took 32.6 minutes on 8 cores and 199 CPU minutes, over the 30-minute aim. Ten
       regulation runs of 120 us took 880 to 1060 s each, and the 50 behavioural divider
       units cost about half of every whole-circuit transient.
     - medium
     - Divider of 25 units of twice the length (same ratio and matching area). The regulation
       run has one enable and ends 20 us after its disable (75.5 us), and the bench clock
       stops 5 us into the disable. The lock runs the 2.0 V ratings run only where the corner's
       supply is lower. The re-enable case moved to the restart run, with its stress measured
       there.
     - CPU and wall time of every bench from the CI run in doc/runs.rst.
   * - C2
     - The p-well to deep n-well junction was left out of the pump, which hid forward bias:
       stage 6's p-well stood 0.90 V above its deep n-well after the short disable, and stage
       1's 0.51 V at enable.
     - high
     - An input clamp on every stage (xv1 to xv6), a pMOS from the stage input to the well
       gated by the stage output, holds the well at the input whenever the output is below it.
       The discharge block lets every node fall at about the same rate, so the stage 6 clamp
       never sees v5 across its gate.
     - Regulation bench prints well_forward_v, held to 0.3 V by the project row well_forward.
       Restart run (warm re-enable after 1.5 us) prints it too.
   * - C3
     - The pump bench read 99 to 100% of the ideal bound after 1 us of settling, and nothing
       showed that it had settled.
     - low
     - None needed in the circuit.
     - Settled pump run (tools/settle.tcl) ten times longer at tt and ss_hot in doc/runs.rst,
       with the share of the ideal bound.
   * - C4
     - The block crossings ran on scratch decks that were not kept, and the divider and
       comparator were not run there.
     - medium
     - make crossings runs every block's shortest bench at the crossings. It found the node
       switches too weak for the clamped pump at ss_hot, now mended.
     - make crossings, recorded in doc/runs.rst. Discharge bench rows discharge_block and
       residual_block at every corner.
   * - C5
     - The StrongARM's decisions in the trip bench depended on the simulator's step (a false
       tap-high decision with the tap 66 mV low on a 2 ns step).
     - medium
     - The trip bench's strobe comes from the clockgen, and the bench's breakpoint source
       holds the step to 0.5 ns from 3.5 to 14.5 ns after each clk edge (the strobe rises 3.9
       to 6.2 ns after it) and to 2 ns through the hold to 54.5 ns. Each ramp stops at the
       trip.
     - Recorded runs with every step limit divided by ten at tt and ss_cold in doc/runs.rst.
   * - C6
     - make sim printed nothing for 12 minutes.
     - low
     - The regulation bench prints its simulated time every 5 us, and make sim shows it.
     - Tests of the progress parser in tests/run.tcl.
   * - C7
     - With a 20 ns maximum step the regulation bench held latch events that nothing drove.
       At ff_hot a resolved StrongARM flipped in one 0.65 ns step with strobe steady, and the
       toggle flip-flop changed phase twice in one window, which set the README's highest
       output of 7.662 V. ss_cold showed 15 changes of phase with no window open.
     - high
     - Restarts of three events from their node voltages at a 5 ps step showed them to be
       numerical (doc/failures/latch-jumps-whole-circuit.md). A 53 fF MIM on the toggle's
       master and slave nodes, steps of 2 ns at most and a charge tolerance of 1 fC in every
       whole-circuit deck.
     - The decision check (tools/decisions.tcl, known-answer tests in tests/cases/decisions
       in both orders, with missing and garbled input) voids any run of the regulation,
       discharge and model benches with a change of phase outside a window, two in one
       window, or a resolved latch that changes state while strobe is steady. Runs with every
       step limit divided by ten at tt and ss_cold in doc/runs.rst.
   * - C8
     - en low left phi2 high, so the first edge after enable pulled the empty phi2 branch to
       -1.16 to -1.41 V and v1 to v5 to -0.60 to -0.74 V at every corner. The discharge
       switches' n+ drains then conducted into the substrate.
     - high
     - The clockgen's start latch parks both phases low while en is low, and the first edge
       after enable raises phi1 alone. A w=40 switch at the pump end of each phase line holds
       it at vss while en is low, because the parking edge and the discharge otherwise pulled
       the lines to -0.34 V through their series resistors.
     - Project rows lowest_node (regulation bench) and lowest_node_block (discharge bench),
       lowest node of the pump and the discharge block over the whole run, at least -0.3 V at
       every corner. The planted fault tests/faults/phi2_not_parked.patch undoes both parts
       and is caught by lowest_node_block (-0.57 V at tt against -0.04 V). The discharge
       bench reads -0.039 to -0.052 V. The regulation bench reads -0.16 to -0.28 V, and
       -0.49 V at ff_hot, where a stage 2 flying node falls during start-up with v1 below
       ground (signoff/pending).
   * - C9
     - The phases stepped in 0.3 to 0.55 ns, and the flying nodes passed their wells by up to
       0.93 V at every edge. The macro drew 18.3 uA at tt, 16.9 uA of it in the clockgen.
     - high
     - A clockgen of poly-RC delay stages and drivers behind 440 ohm of res_high_po with no
       keepers, pump pMOS of 5 um and input clamps of 8 um. The flying nodes pass their wells
       by at most 0.44 V on the pump bench at 8.0 V. The macro drew 9.55 uA at tt in the
       split by block (doc/runs.rst) and reads 7.30 uA in the regulation bench's settled run.
     - The stress measurement reads every diffusion-to-well, well-to-well and
       well-to-substrate junction from terminal voltages and names the device with the
       largest forward bias (tests in tests/cases/stress). Project rows junction_forward and
       junction_forward_block, at most 0.5 V at every corner. Start-up from an empty pump
       still exceeds them (signoff/pending).
   * - C10
     - The regulation window ran from the first trip to 55 us, before the pump had settled.
       The step per pump edge grew from 0.056 to 0.100 V over it at tt.
     - medium
     - The regulation bench makes a cold run for start-up, overshoot and discharge, and a
       settled run from the even share of the lift. Mean output and supply current come from
       whole cycles of the settled run, the extremes from both.
     - Project row settled: the mean step per edge changes by at most 5% between the earlier
       and the later half of the settled run, at every corner.
   * - C11
     - The 1.5 us disable and warm re-enable ran only in the restart run, outside CI.
     - medium
     - The discharge bench's second run starts from regulated levels, disables for 1.5 us and
       re-enables with the clockgen and comparator in the loop.
     - Project rows ratings_block (at 2.0 V), well_forward_block, junction_forward_block and
       lowest_node_block at every corner.
   * - C12
     - No device held the deep n-well to substrate junctions, so they were not judged.
     - medium
     - The stress measurement judges each stage's deep n-well against the substrate at the
       kit's 10.5 V from terminal voltages.
     - stress_pct of the regulation and discharge benches at every corner, tests in
       tests/cases/stress. The pending row dnw_junction_rating is gone.
   * - C13
     - The trip bench took its strobe from an ideal source and loaded the tap with one small
       native nMOS, about 0.15 pF below the buffer's input.
     - medium
     - The tap drives the buffer itself (test low), and the strobe comes from the clockgen
       driven by the bench clock through 1 kOhm. The compensation was kept, because the tap
       still leads on the fast ramp.
     - Trip bench trip_v and trip_fast_v at every corner and over the mismatch seeds.
   * - C14
     - The datasheet took the self-test count from the start-up to 7.0 V and from the model, not
       from the transistors' first trip.
     - medium
     - Counts from the regulation bench's first-trip times.
     - Regulation bench, first trip at every corner.
