Crossing clocks and the overlap sweep
=====================================

The clock generator drives phi1 and phi2 so that each rising edge crosses the other phase's
falling edge near mid-supply, with no non-overlap gap ("Crossing clock scheme for the Favrat
charge pump", section III). Two benches measure what this buys. The overlap bench drives the pump
with bench clocks, once crossing and once non-overlapping, and prints the gain in pump current
into 8.0 V. The sweep bench moves the edges from 5 ns of gap to 5 ns of overlap on the
transistors, fits the model's two overlap terms to those points, and finds where the model's
sweep peaks.

Every transistor figure here comes from the extracted pump, with the divider and discharge
block on the schematic and vout held at 8.0 V. The sweep curve comes from the real-number model.

Bench clocks
------------

Each phase is a ramp source behind a plain 110 ohm resistor, which stands for the driver's
channel, and the kit's res_high_po of the clockgen's own series resistor (w 8, l 9.6). The
values come from the clockgen's drivers on the schematic, driving the extracted pump in the
pump bench, with 0.05 ns steps and a probe source in series with each series resistor:

==========  ========================  ==========================  ===============
Corner      Driver node, 10-90%       Driver resistance           Series resistor
==========  ========================  ==========================  ===============
tt          0.52 ns up, 0.47 down     116 ohm pMOS, 102 ohm nMOS  439 ohm
ss_cold     0.63 to 0.78 ns           109 to 159 ohm
ff_hot      0.44 to 0.45 ns           100 to 101 ohm
==========  ========================  ==========================  ===============

The driver resistance was read once the driver's own edge was over, while it carried 0.2 to
1.3 mA into the pump. The bench takes the tt values at every corner: a 0.6 ns ramp from rail to
rail for both edges and 110 ohm. A plain deck cannot follow process and temperature, but the
series resistor is the kit's and follows the resistor corner. The clockgen has no keepers
since it drives its lines through the series resistors, so none is left out here.

The offset is the time between the mid-supply points of one phase rising and the other falling,
positive for overlap. Each edge moves by half of it. The crossing run has an offset of 0. The
non-overlapping run puts the edges one whole ramp apart, so that each rising ramp starts exactly
where the falling one ends. Measured at the pump's own phase lines, the crossing run crosses at
0.50 of vdd at every corner and the non-overlapping run at 0.18 to 0.22, because of the tail.

Each run starts from the pump bench's settled levels, settles for 8 us and averages 8 clock
periods. The pump nodes settle with a time constant near 2 us. In a scratch run on the earlier
phase-line estimate, the pump bench's 1 to 3 us window read only about half of the settled
difference between the crossing and 2.5 ns of overlap.

Crossing gain
-------------

From the overlap runs of the latest clean-clone CI run (doc/runs.rst). The time is that of
each run's folder, with every core busy.

=========  ===============  ======================  =========  ========
Corner     Crossing (uA)    Non-overlapping (uA)    gain_pct   Time (s)
=========  ===============  ======================  =========  ========
tt         5.5142           5.5054                  0.160      55
ss_cold    3.8538           3.8525                  0.033      51
ss_hot     4.1668           4.1535                  0.318      56
ff_cold    6.3855           6.3834                  0.033      53
ff_hot     6.4160           6.3956                  0.319      43
=========  ===============  ======================  =========  ========

The stretch row asks for at least 5%, and it is missed at every corner. The reference reports
12% higher output voltage over non-overlapping clocks, measured on a 46-stage pump with 5 V
clocks of 5 ns edges (sections IV-A and IV-F). Our pump has six stages and 0.6 ns driver edges, and
at 8.0 V it already delivers about 99% of its ideal charge per edge on the schematic ("Recorded
runs", Settled pump current). Even a 5 ns gap costs it only 0.32% at tt
(below), so no choice of non-overlap within the sweep would reach 5%.

On the earlier bench clocks (0.5 ns ramps, 35 ohm and a 178 ohm series resistor) we reran the
bench at tt with the maximum step halved (``tran 0.5n``) in a scratch copy. The crossing current
moved by -0.006% and the non-overlapping one by -0.013%, against the 0.5% allowed, and gain_pct
read 0.089 in place of 0.083. This check was not repeated on the current bench clocks.

Overlap sweep
-------------

``make sweep-overlap`` runs the sweep bench through ``signoff sim`` at tt and writes
doc/overlap_sweep.csv and doc/plots/overlap_sweep.png. The bench runs the overlap bench's circuit
at seven offsets in one ngspice run, with the same settling and average, then fits the terms,
then runs the model from -5 to 5 ns in 0.5 ns steps with the output held at 8.0 V
(benches/overlap_tb.sv, 400 settling periods and 200 averaged). The model's two halves of the
average must agree within 0.01%, or the run fails. Signoff runs the same bench for the
sweep_peak row. On the earlier bench clocks the whole target took 98 s of CPU, of which about
85 s was the transistor run and 10 s the 21 model runs.

===========  ==================  ==============
Offset (ns)  Extracted (uA)      Model (uA)
===========  ==================  ==============
-5           5.4965              5.5112
-2.5         5.4974              5.5224
-1           5.5006              5.5291
0            5.5142              5.5336
1            5.4887              5.5254
2.5          5.4835              5.5131
5            5.4817              5.4926
===========  ==================  ==============

The model's loss terms are charge per stage and per edge for each ns of offset. One stage's
lost packet is one packet less into the held output, so the current lost against the crossing
point is fitted through zero on each side by least squares and divided by the edge rate of
4 MHz (two edges of the 2 MHz clock):

==================  =============
Term                Fitted value
==================  =============
edge_loss_overlap   2.052 fC/ns
edge_loss_gap       1.120 fC/ns
==================  =============

The model's sweep peaks at 0 ns, the crossing point, so sweep_peak (within 1 ns) is met. The
transistor points peak there too. Note that the transistor loss is not linear in the offset. Most
of it appears within the first ns (78% of the 5 ns loss on the overlap side and 77% on the gap
side), so the linear model reads up to 0.037 uA high near the crossing and close at 5 ns. The
model's current at the crossing sits 0.35% above the extracted pump's, because its pump
parameters come from the clock generator's own run.

.. image:: plots/overlap_sweep.png

Pump current into 8.0 V at tt from ``make sweep-overlap``, the model's sweep as the line and the
extracted pump's points as circles.

What was not run
----------------

- The sweep at any corner other than tt, since its row is at tt alone.
- The time-step check at corners other than tt.
- The bench clocks with corner-dependent edges.
