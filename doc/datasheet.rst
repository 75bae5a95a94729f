alcove-lift datasheet
=====================

alcove-lift is a SKY130 hard macro that makes a regulated 7.5 V from a 1.6 to 2.0 V supply for
the electrostatic self-test electrode of a MEMS inertial sensor, a load of 10 pF with 2 nA of
leakage. A six-stage Favrat charge pump does the lifting. Its two phases come from a crossing
clock generator, whose rising and falling edges cross near mid-supply instead of leaving a
non-overlap gap ("Crossing clock scheme for the Favrat charge pump", section III). A clocked
comparator on a resistive divider gates the pump clock cycle by cycle, a set of thick-oxide
switches empties the pump when the macro is disabled, and a class-AB buffer brings the divider
tap to a test pin for a production tester. A small sequencer in standard cells counts the
start-up time for that tester.

Every device on vdd is a 5 V device (g5v0d10v5, or the native 5 V nMOS), because the 1.8 V
devices are rated to 1.95 V and vdd reaches 2.0 V. The pump array is drawn
(doc/plots/pump_layout.png, 72441 um2), and passes Magic's and KLayout's DRC and netgen LVS.

Block diagram
-------------

::

              vccd                          vdd (1.6 to 2.0 V)                        up to 8.1 V
  clk ---> [ clockgen: input buffers, strobe, clock gate, crossing drivers ] --phi1/phi2--> [ pump: 6 Favrat stages ] --+--> vout
  en  --->      ^ pump_on                   | strobe                                                v1..v5 |              |
                |                           v                                                [ discharge ] <---- en ----+
  vref ---> [ comparator: StrongARM, SR latch, trip driver ] <---- tap ---- [ divider: 25 res_xhigh_po units ] <------+
                |                                               |
  trip <--------+                                               +----> [ buffer: rail-to-rail class-AB ] ----> atest
  test -----------------------------------------------------------------------^

  trip, clk, en ---> [ selftest sequencer, sky130hd on vccd ] ---> done, pass, timeout, count

Ports
-----

=========  =========  ============  ==============================================================
Pin        Direction  Level         Function
=========  =========  ============  ==============================================================
vdd        supply     1.6 to 2.0 V  analog supply of every block
vccd       supply     1.60-1.95 V   logic rail, trip output driver only
vss        supply     0 V           ground and substrate
clk        input      vccd          2 MHz pump clock
en         input      vccd          1 runs the pump, 0 stops it and discharges vout and v1 to v5
test       input      vccd          1 powers the test buffer
vref       input      1.2 V         reference from the host bandgap, about 10 kOhm source
vout       output     0 to 8.1 V    regulated output to the electrode
atest      output     0 to vdd      buffered divider tap in test mode, high impedance otherwise
trip       output     vccd          comparator decision, 1 while vout is above target
=========  =========  ============  ==============================================================

The sequencer's ports are listed in doc/selftest.rst.

Electrical characteristics
--------------------------

The conditions are the five locked corners: tt (1.8 V, 27 C), ss_cold and ss_hot (1.6 V, -40
and 85 C, resistors and capacitors high), and ff_cold and ff_hot (2.0 V, -40 and 85 C, low). The
load is 10 pF in parallel with 2 nA, the clock 2 MHz and vref 1.2 V through 10 kOhm. Minimum
and maximum are taken over the corners, and typical is tt. Unless the Source column says
otherwise, a figure comes from the latest clean-clone CI run of ``signoff run`` recorded in
doc/runs.rst (Bench run times), on the extracted pump with the other blocks on the schematic. Mismatch
figures come from fixed seeds at tt, or at each corner where the row asks for it.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 6 12 21

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Regulated output, mean
     - 7.524
     - 7.540
     - 7.557
     - V
     - 6.9 to 8.1
     - regulation bench
   * - Regulated output, lowest, ripple included
     - 7.406
     - 7.410
     -
     - V
     - at least 6.9
     - regulation bench
   * - Regulated output, highest, first trip included
     -
     - 7.604
     - 7.637
     - V
     - at most 8.1
     - regulation bench
   * - Trip point, vout-referred, nominal
     - 7.419
     - 7.469
     - 7.569
     - V
     -
     - trip bench, 40 seeds at tt (schematic)
   * - Trip point sigma, comparator and divider mismatch
     -
     - 0.039
     -
     - V
     - at most 0.2
     - trip bench, 40 seeds at tt (schematic)
   * - Start-up, en to vout at 7.0 V
     - 16.7
     - 21.0
     - 33.6
     - us
     - at most 80
     - regulation bench
   * - Pump current into 8.0 V, beyond the divider
     - 3.85
     - 5.53
     - 6.45
     - uA
     - at least 1
     - pump bench
   * - Pump current into 2.5 V, beyond the divider
     - 4.18
     - 6.66
     - 9.05
     - uA
     -
     - pump bench
   * - Supply current, regulated, test mode off
     - 6.57
     - 7.30
     - 9.31
     - uA
     - at most 40 (tt)
     - regulation bench
   * - Discharge, disable to vout below 0.5 V
     - 0.15
     - 0.23
     - 0.36
     - us
     - at most 20
     - regulation bench
   * - Highest pump node 20 us after disable
     -
     - 0.026
     - 0.058
     - mV
     - at most 500
     - discharge bench
   * - Device voltage against kit rating, 2.0 V
     - 77.6
     - 77.9
     - 78.2
     - %
     - at most 100
     - regulation bench at 2.0 V (a stage 6 bulk MIM)
   * - p-well above its own deep n-well, whole run
     -
     - 410
     - 545
     - mV
     - at most 300 (open)
     - regulation bench
   * - Junction forward bias, whole run
     -
     - 1.036
     - 1.137
     - V
     - at most 0.5 (open)
     - regulation bench (start-up from an empty pump)
   * - Lowest pump or discharge node, whole run
     - -0.491
     - -0.187
     -
     - V
     - at least -0.3 (open)
     - regulation bench (start-up from an empty pump)
   * - Output step per pump edge, settled
     - 0.100
     - 0.130
     - 0.157
     - V
     -
     - regulation bench, settled run
   * - Crossing point, phi1 rising and phi2 falling
     - 0.539
     - 0.558
     - 0.597
     - vdd
     - 0.3 to 0.7
     - crossing bench
   * - Crossing point, 200 seeds at 1.6 V, -40 and 85 C
     - 0.435
     -
     - 0.613
     - vdd
     - 0.3 to 0.7
     - crossing bench, both crossings
   * - Test pin error, mean and 3 sigma, 30 pF and 100 kOhm
     - -4.80
     -
     - 4.08
     - mV
     - -20 to 20
     - buffer bench, 40 seeds a corner (schematic)
   * - Test buffer phase margin
     - 74.6
     - 80.6
     - 84.9
     - deg
     - at least 55
     - buffer bench (schematic)
   * - Test buffer start-up after test entry
     - 1.39
     - 2.76
     - 5.94
     - us
     - at most 50
     - buffer_startup bench (schematic)
   * - Start-up to 7.0 V, real-number model
     - 17.5
     - 23.0
     - 35.3
     - us
     - at most 80
     - model bench (model)
   * - Model start-up against the transistors
     - 4.54
     - 9.52
     - 9.85
     - %
     - at most 10
     - model bench (model and extracted pump)
   * - Trip point taken by the model, vout-referred
     - 7.431
     - 7.456
     - 7.456
     - V
     - 7.1 to 7.8 (tt)
     - model bench, trip run (schematic)
   * - Pump current gain, crossing over non-overlapping clocks
     - 0.03
     - 0.16
     - 0.32
     - %
     - at least 5 (stretch)
     - overlap bench

The supply current is highest at ff_hot (9.31 uA). Its row holds at tt alone, as the
specification sets it. The crossing-clock gain over non-overlapping clocks, a stretch row, is not met (below).

Operation
---------

Enable and start-up
~~~~~~~~~~~~~~~~~~~

en high releases the clock gate. Every clk edge then moves one phase edge into the pump, and
each Favrat stage lifts its node by up to one vdd. From an empty output the pump is limited by
charge, not by its output resistance, because a stage's switches cut off once its step falls
below the pMOS threshold. Start-up to 7.0 V takes 21.0 us at tt and 33.6 us at ss_cold.

While en is low the clockgen parks both phases low and holds both phase lines at vss, so every
flying capacitor starts empty. The first edge after enable raises phi1 alone, and every later
edge is a crossing of both phases. During this start-up from an empty pump the flying-node
junctions are forward-biased by up to about 1.1 V at the first edge, and the stage 2 p-well
rises above its deep n-well by up to 0.55 V for a few hundred ns. Both are open items (below).
Once regulated, the largest forward bias is about 0.5 V (ff_hot).

The comparator's SR latch is cleared while en is low, so trip reads 0 at every enable and its
first rise marks the end of start-up.

Regulation
~~~~~~~~~~

The divider taps vout at 4/25, so the trip sits at 7.47 V with vref at 1.2 V. The comparator
strobes late in every half period of clk, when the last charge packet has settled on the tap,
and its decision gates the next phase edge. The loop is bang-bang. Each enabled edge adds one
packet to vout, and the 2 nA load and the divider's 0.6 uA take it away between packets, so vout
stays within 7.40 to 7.64 V at every corner, ripple and the first trip's overshoot included. In
the settled state vout moves by 0.10 V (ss_cold) to 0.16 V (ff_cold) a packet, and by up to
0.19 V at 2.0 V.

Disable
~~~~~~~

en low stops the phases and turns on the discharge switches, one on vout and one on each pump
node v1 to v5, sized so that every node falls at about the same rate. vout falls below 0.5 V
within 0.37 us, and 20 us later no pump node is above 0.06 mV. A second enable after that
starts from an empty pump. The flying capacitors keep a little charge, which makes the second
start-up 4.7% faster than the first at tt (doc/runs.rst, Restart). A re-enable after a 1.5 us
disable stays within every device rating at 2.0 V.

Test mode
~~~~~~~~~

test high powers the class-AB buffer, which drives the divider tap (1.2 V nominal) onto atest.
Its bias circuit starts within 6 us, and the pin follows the tap within 5 mV, 3 sigma included,
into 30 pF and 100 kOhm. The supply current is then much higher: a run of the first cut at
ff_hot with test high read 103.8 uA, 12 uA of it into the pin's 100 kOhm load (doc/runs.rst). It
was not repeated on the current design. With test low the buffer draws nothing and atest is high
impedance.

Self-test sequence
~~~~~~~~~~~~~~~~~~

The sequencer (rtl/selftest.sv, doc/selftest.rst) counts clk cycles from the rise of en to the
first rise of trip, after trip has read 0, and compares the count with two 10-bit bounds set on
pins. It sets done, and pass when the count lies within the bounds. With no trip within 1023
cycles (511.5 us) it sets done and timeout. The count ends at the first trip, near 7.45 V, which
the regulation bench places 18.5 to 37.0 us after en at the five corners (counts of about 37 to
74). A tester would set bounds with margin beyond that range, for example 30 to 90. On the
real-number model at tt the count is 54, against about 46 on the transistors' first trip at tt,
because the model trips later.

The sequencer takes 22 flip-flops and 1881 um2 of sky130hd cells. Through the kit's stock
OpenROAD flow, timed at ss -40 C 1.60 V and ff -40 C 1.95 V with a 5% derate, it routes with no
routing or antenna violation, a worst setup slack of 9.26 ns and a worst hold slack of 0.155 ns
on the 500 ns clock (selftest and flow benches, doc/selftest.rst). Its bench around the model
runs 19 cases with no failure and no unknown output.

Plots
-----

The plots of vout, pump current, crossing points and loop gain come from the runs of the same
CI run, drawn by ``make datasheet-plots RUNS=...`` (tools/plots.tcl). The overlap sweep comes from ``make sweep-overlap``.

.. image:: plots/vout_corners.png

vout over the regulation bench's cold run at the five corners: start-up from en at 1 us, the
first trip, and the disable 4 us after it. Extracted pump.

.. image:: plots/pump_current.png

Pump current beyond the divider's draw against a held output, at the five corners. The curves
are the real-number model with each corner's parameters from the model bench, and the points
are the pump bench at 8.0 and 2.5 V on the extracted pump. Below the knee the pump is limited
by charge, and the model's packet limit (the mean of a settled and an empty-chain run) sits
above the settled 2.5 V point, most at ss_cold.

.. image:: plots/crossing_seeds.png

Both crossing points of the phases, share of vdd, over the 200 mismatch seeds at 1.6 V and at
-40 and 85 C. Clock generator on the schematic, loaded by the extracted pump.

.. image:: plots/buffer_loop.png

Loop gain and phase of the test buffer at the five corners, 30 pF and 100 kOhm on atest.
Schematic.

.. image:: plots/overlap_sweep.png

Pump current into 8.0 V against the phases' edge offset, from 5 ns of gap to 5 ns of overlap, at
tt. The curve is the real-number model with its two fitted loss terms, and the points are the
extracted pump driven by bench clocks of 0.6 ns edges.

.. image:: plots/pump_layout.png

The drawn pump array, six stages from vdd (left) to vout (right), from ``make layout-plot``.

Limits still open
-----------------

signoff/pending lists every open item with its best figure. At the time of writing:

- Start-up from an empty pump, and the warm re-enable, forward-bias the flying-node junctions by
  0.92 to 1.14 V against the project's 0.5 V, and the stage 2 p-well over its deep n-well by up
  to 0.55 V against 0.3 V. At ff_hot a stage 2 flying node falls to -0.49 V during start-up,
  against -0.3 V. Fourteen attempts inside the pump are recorded in
  doc/failures/pump-start-junctions.md.
- The stretch row on crossing clocks is missed. Crossing clocks raise the extracted pump's
  current into 8.0 V by 0.03 to 0.32% over non-overlapping clocks with the same edges,
  against 5% (doc/overlap.rst). The other stretch row is met: the model's overlap sweep peaks at
  the crossing point.
- A second start-up 20 us after a disable is 4.7% faster than the first at tt, against the 2%
  of the design review, because the flying capacitors keep a little charge.
- Magic's extraction adds about 46 fF of met4 over met3 in parallel with each 1 pF MIM, and the
  extracted pump current reads about 5% above a scratch copy without them. Whether the kit's
  MIM value already holds that coupling has not been checked.
- Run times: a whole-circuit transient and a trip mismatch seed take longer than the design
  review's budgets of 2.5 minutes and 3 s (doc/runs.rst).
- The model gives the test buffer no bandwidth, offset or start-up time, and its overlap terms
  are fitted at tt only (doc/model.rst).
