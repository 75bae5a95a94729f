Recorded runs
=============

These runs sit outside CI, either because they repeat a whole-circuit transient or because
they answer a review case once. Each section names the command that made its figures and says
whether the pump was the schematic or the extracted array.

Trip point across corners
-------------------------

Nominal trip point of the divider and comparator, slow ramp at 0.1 V/us, from
``signoff sim signoff/alcove_lift.toml trip --corner CORNER --samples 0``, schematic. The tap
drives the test buffer (test low), and the strobe comes from the clockgen, whose clk pin the
bench drives through 1 kOhm.

============  ==========  ===============
Corner        trip_v (V)  trip_fast_v (V)
============  ==========  ===============
tt            7.4689      7.3571
ss_cold       7.4696      7.3599
ss_hot        7.4694      7.3591
ff_cold       7.4686      7.3559
ff_hot        7.4686      7.3557
============  ==========  ===============

The nominal spread is 1.0 mV, well inside the 0.1 V that the design review asked for. Note
that ngspice drops the temperature coefficient of res_xhigh_po, so the divider ratio does
not move with temperature here. On the 0.8 V/us ramp the first trip comes about 0.11 V early,
because the compensation leans towards a leading tap. The fast figures sit 0.5 to 1.4 mV
above those of the earlier bench, which had an ideal strobe and one small native nMOS on the
tap. The tap still leads, so the compensation was kept. The strobe every 250 ns quantises the
fast figure to 0.2 V of vout.

Fast corner with test mode on
-----------------------------

This run belongs to the first cut (a 50-unit divider, no input clamps in the pump, the earlier
discharge switches) and was not repeated on the current design. Regulation bench at ff_hot with
the test buffer powered, from
``signoff sim signoff/alcove_lift.toml regulation --corner ff_hot --samples 0 --at test_on=1``:

================  =======
Figure            Value
================  =======
startup_us        17.26
vout_min_v        7.460
vout_max_v        7.653
vout_avg_v        7.536
idd_ua            103.8
discharge_us      0.124
residual_v        0.0007
stress_pct        85.0
================  =======

The highest output, first trip included, stays 0.45 V inside the 8.1 V limit. The supply
current includes the buffer and the 12 uA that it drives into the 100 kOhm pin load.

Restart
-------

From ``tclsh tools/restart.tcl``: the regulation deck at tt with en high at 1 us, a 1.5 us
disable at 40 us and a warm re-enable, a 20 us disable from 70 to 90 us, and a cold restart, with
the bench clock running throughout. The tool takes its cells as signoff writes them for the pump
and buffer benches, so the pump is the extracted array. The deck runs with the regulation bench's
step control and latch check.

=================================  =========
Figure                             Value
=================================  =========
first start-up                     21.01 us
start-up after the 1.5 us disable  19.78 us
vout just before the restart       2.9 uV
highest pump node at the restart   26 uV
second start-up                    20.02 us
change                             -4.7%
junction_forward_v, whole run      1.036 V
well_forward_v, whole run          0.410 V
lowest_node_v, whole run           -0.187 V
stress_pct, whole run              76.4% (a stage 6 MIM, 3.82 V)
=================================  =========

The second start-up is 4.7% faster than the first, against the 2% that the design review asks
for (3.2% on the earlier clockgen, which parked phi2 high). vout, v1 to v5 and the stage wells
are empty at the restart, so the charge that remains sits on the flying capacitors, whose
nodes the discharge block does not reach. This is a listed miss in signoff/pending. The junction
and well figures are those of the first start-up from an empty pump (signoff/pending). The warm
re-enable now also runs in CI, on the discharge bench at every corner.

Settled pump current
--------------------

These runs were made on the clockgen with one-shot timers and 178 ohm phase resistors, and
were not repeated on the current one, whose pump bench reads 5.531 uA at tt and 4.188 uA at
ss_hot in the latest CI run. The pump bench averages four clock periods after 3 us of settling
from set initial voltages.
``tclsh tools/settle.tcl CORNER`` runs it as signoff does, on the extracted pump, and then runs
the same deck with ten times the settling and averaging (30 us and 20 us), with a probe source in
series with the divider. ``tclsh tools/settle.tcl CORNER schematic`` does the same on the
schematic. The ideal bound is 2 f C (7 vdd - 8.0 V) / 6 with the kit's MIM at the corner, and
the share adds the divider's draw to the pump current.

=========  =======  ==========  =========  ======  ============  ==========  ===========  ==========
Pump       Corner   Bench (uA)  Long (uA)  Change  Divider (uA)  Ideal (uA)  Share bench  Share long
=========  =======  ==========  =========  ======  ============  ==========  ===========  ==========
extracted  tt       5.5518      5.5293     -0.41%  0.6309        6.1333      100.8%       100.4%
extracted  ss_hot   4.2030      4.1966     -0.15%  0.5481        4.7787      99.4%        99.3%
schematic  tt       5.4471      5.4166     -0.56%  0.6302        6.1333      99.1%        98.6%
schematic  ss_hot   4.1779      4.1677     -0.24%  0.5483        4.7787      98.9%        98.7%
=========  =======  ==========  =========  ======  ============  ==========  ===========  ==========

The bench agrees with the long run within 0.6% on both views and at both corners, inside the 1%
asked. On the extracted pump the current passes the ideal bound, because Magic's extraction adds
about 46 fF of met4 over met3 beside each 1 pF MIM, which the bound does not count (listed in
signoff/pending). Against a bound with 1.046 pF units the extracted pump would deliver about 96%
at tt.

An earlier bench averaged from 1 us and read 1.4% above the long run at tt on the schematic
(5.4926 against 5.4146 uA) and 0.9% at ss_hot, because the pump nodes settle with a time
constant near 2 us. The failure note "Pump bench above its settled current" has the details.

Supply current by block
-----------------------

Scratch copies of the regulation deck at tt, on the extracted pump, fed each block and each
clockgen section from its own supply source and averaged the regulated window from 45 to 55 us
of the earlier single cold run. The copies were not kept. Before is the clockgen with one-shot
timers and phase keepers, after the clockgen with the poly-RC delay line and series phase
resistors.

=========================  ===========  ==========
Share                      Before (uA)  After (uA)
=========================  ===========  ==========
clockgen timers            8.27         1.15
clockgen strobe            0.42         0.58
clockgen window                         0.24
clockgen drivers           6.50         5.55
clockgen predrivers        0.94         0.25
rest of the clockgen       0.77         0.31
pump input                 0.98         1.03
comparator                 0.44         0.46
total                      18.32        9.55
=========================  ===========  ==========

Before, the window was counted with the timers. About 3.7 uA of the drivers' share is the
flying capacitors' own charge. The regulation bench's settled run, which regulates from the even
share of the lift, reads idd_ua of 7.30 uA at tt on the current design, because fewer pump
edges pass there than in the window of the earlier cold run.

Block crossings
---------------

The locked corners move supply, temperature, resistors and capacitors together with the
transistors. We ran the shortest bench of each block once more, nominal and outside CI, at the
crossings that the specification's ranges allow, from ``make crossings`` (tools/crossings.tcl),
on the current design: extracted pump, the other blocks on the schematic.

=============  =================================================================
Run            Conditions
=============  =================================================================
ss_cold_2v0    ss, resistors and capacitors high, -40 C, vdd 2.0 V, vccd 1.95 V
ff_hot_1v6     ff, resistors and capacitors low, 85 C, vdd 1.6 V, vccd 1.6 V
tt_split       tt, 27 C, vdd 2.0 V, vccd 1.6 V
ss_hot_split   ss, resistors and capacitors high, 85 C, vdd 2.0 V, vccd 1.6 V
ss_rc_low      ss, resistors and capacitors low, -40 C, vdd 1.6 V, vccd 1.6 V
ff_rc_high     ff, resistors and capacitors high, 85 C, vdd 2.0 V, vccd 1.95 V
=============  =================================================================

The first four are locked corners with their supply and temperature set by
``signoff sim signoff/alcove_lift.toml BENCH --corner CORNER --samples 0 --at ...``. The last
two set resistors and capacitors against the transistors, which no locked corner does. For
those the driver writes a copy of signoff/alcove_lift.toml with these two corners added under
build/crossings/, checks it with ``signoff validate``, and runs the same cells and benches
from it. The copy includes the locked limits, so signoff judges every row at these corners
too. The driver also runs tt, ss_cold, ss_hot and ff_hot, so that each crossing stands beside
its nearest locked corner from the same design. It fails when a run fails or a figure is
missing. Where a row is judged at 2.0 V as well, it reads the run at the point's own supply.

============  =======  =======  ===========  ======  ===========  =========  =========
Run           Nearest  iout_ua  iout_low_ua  trip_v  trip_fast_v  rise_frac  fall_frac
============  =======  =======  ===========  ======  ===========  =========  =========
tt            locked   5.53     6.66         7.4689  7.3571       0.558      0.550
ss_cold       locked   3.85     4.18         7.4696  7.3599       0.547      0.481
ss_hot        locked   4.19     6.29         7.4694  7.3591       0.597      0.542
ff_hot        locked   6.45     9.05         7.4686  7.3557       0.551      0.556
ss_cold_2v0   ss_cold  7.68     7.31         7.4690  7.3568       0.541      0.549
ff_hot_1v6    ff_hot   2.95     5.90         7.4689  7.3574       0.561      0.532
tt_split      tt       7.49     8.26         7.4689  7.3561       0.548      0.552
ss_hot_split  ss_hot   8.54     9.78         7.4691  7.3567       0.567      0.556
ss_rc_low     ss_cold  2.78     3.28         7.4696  7.5597       0.549      0.504
ff_rc_high    ff_hot   8.58     10.88        7.4688  7.3557       0.543      0.546
============  =======  =======  ===========  ======  ===========  =========  =========

============  =======  ============  ===============  =========  ========  ================
Run           Nearest  discharge_us  residual_v (mV)  settle_us  error_mv  phase_margin_deg
============  =======  ============  ===============  =========  ========  ================
tt            locked   0.244         0.026            2.76       -0.011    80.6
ss_cold       locked   0.311         0.026            5.94       -0.079    82.7
ss_hot        locked   0.367         0.058            3.64       -0.036    84.9
ff_hot        locked   0.192         0.026            1.39       0.024     77.5
ss_cold_2v0   ss_cold  0.197         0.017            4.00       -0.011    83.1
ff_hot_1v6    ff_hot   0.300         0.034            2.14       -0.026    77.3
tt_split      tt       0.195         0.022            2.25       0.008     80.8
ss_hot_split  ss_hot   0.244         0.041            2.50       0.015     85.5
ss_rc_low     ss_cold  0.331         0.020            3.87       -0.080    74.2
ff_rc_high    ff_hot   0.201         0.032            2.08       0.034     85.7
============  =======  ============  ===============  =========  ========  ================

Every row of the specification that judges a nominal figure is met at every crossing: pump
current into 8.0 V, both crossing fractions, the buffer's phase margin and start-up. Of the
discharge bench's project rows, junction_forward_block is missed at every run (0.92 to 1.11 V,
signoff/pending), and the others are met. The points to note are these.

- The lowest pump current into 8.0 V is 2.78 uA at ss_rc_low, 28% below ss_cold, which fits
  the smaller MIM units at cap low on the same slow switches. ff_hot_1v6 gives 2.95 uA. Both
  stay well above the 1 uA limit.
- The crossing fractions span 0.481 to 0.597, against 0.3 to 0.7.
- The lowest phase margin is 74.2 deg at ss_rc_low, against 55 deg.
- The trip point on the slow ramp moves by 0.6 mV at most from its nearest corner. On the fast
  ramp ss_rc_low trips one strobe later than ss_cold, at 7.5597 V. A copy of that run that
  saved the comparator's nodes showed the tap 0.20 mV below vref at the strobe where ss_cold
  trips. The StrongARM had not resolved when that 23.8 ns strobe ended (both sides near 0.7 V)
  and the SR latch held 0, which is the right decision for that input. The first trip on the
  0.8 V/us ramp thus lands 0.2 V higher, one strobe of vout, at 7.56 V. The
  other fast readings move by 3 mV at most.
- ngspice drops the temperature coefficient of res_xhigh_po, so the trip figures do not see
  the divider's temperature here.

The driver took 1572 s of CPU and 813 s of wall time, two runs at a time. A run's CPU time,
including signoff's own set-up, was 37 to 48 s for the pump bench, 20 to 28 s for trip, 6 to
11 s for crossing, 46 to 105 s for discharge (one or two runs, where a row at 2.0 V adds a
copy), 3 s for buffer_startup and 2 s for buffer. An earlier run of the driver, which
read the discharge figures from two run folders at the locked corners and failed there, gave
the same figures for every other bench.

These were not run at the crossings:

- The regulation bench, the only whole-circuit run, at about 7 min a run. Start-up, ripple,
  supply current and the device ratings are therefore judged at the locked corners alone.
- Every mismatch run. The figures are nominal, so the trip sigma, the 200-seed crossing rows and
  the test pin's 3-sigma error are not judged here. The nominal test pin error stays within
  0.08 mV of zero.
- iout_low_ua, trip_v and trip_fast_v have no nominal row and are recorded only.

Pump view in sampled runs
-------------------------

``signoff sim signoff/alcove_lift.toml crossing --corner tt --samples 2`` wrote the same cell
netlist for the nominal run and for all four sampled runs at 1.6 V, -40 and 85 C, with the pump
as extracted by Magic. The 200-seed crossing rows therefore run on the extracted pump, like the
nominal ones. Its summary line names the clock generator's schematic, which is the only block of
that bench without a layout.

Bench run times
---------------

Times come from one run of ``.ci/run`` on a clean clone with an empty HOME, on 8 cores, one
ngspice thread a run, with nothing else running on the machine. The whole of CI took 1226 s of
wall time (20.4 minutes) and 8269 s of CPU (137.8 minutes, user and system time from
``/usr/bin/time`` around ``.ci/run``), against the aim of 30 minutes and the 150 CPU minutes
that a run may use. signoff/alcove_lift.toml ended with SIGNOFF OPEN (every failed row on the
pending list) and signoff/pump.toml with SIGNOFF PASS, and ``.ci/run`` exited with 0. A run's
time is read from the first and last file of its folder (1 s resolution), and with every core
busy it is close to its CPU time. The model bench runs two ngspice processes at once for part of
its run.

=====================  =====  ==============  ========  ==============
Bench                  Runs   Mean a run (s)  Most (s)  Sum (min)
=====================  =====  ==============  ========  ==============
regulation             8      436             554       58.1
model                  5      250             329       20.8
crossing               405    2.8             3.9       19.1
trip                   40     13.1            16.8      8.7
discharge              8      40              42        5.3
overlap                5      52              56        4.3
pump                   5      43              46        3.6
flow                   1      174             174       2.9
buffer                 205    0.7             1.5       2.3
sweep                  1      115             115       1.9
buffer_startup         5      1.8             2.7       0.2
selftest               1      2.6             2.6       0.0
=====================  =====  ==============  ========  ==============

The spec group of signoff/alcove_lift.toml took 1022 s and its four faults 149 s, of which the
unparked-phase fault is the discharge bench at every corner and the divider fault one model run
at tt. The pump configuration's DRC took 27 s and its LVS and extraction 4 s each.

The regulation run is now a cold run from enable to 9.5 us after the first trip and a 22 us
settled run, at steps of 2 ns at most with a charge tolerance of 1 fC. Against the earlier
single run of 75.5 us at up to 20 ns (232 to 279 s a run in earlier CI runs) it takes about 1.6
times as long, and ss_cold at 2.0 V, whose settled run the latch check made again at 1.3 ns,
took 544 s. The discharge bench grew from 1.7 to 40 s a run with its warm re-enable at 1 ns
steps, and the trip bench from 5.1 to 13.1 s a seed with the clockgen and the test buffer in
it. On a machine with two cores the 138 CPU minutes come to about 70 minutes of wall time,
inside the 120 minutes after which a run does not land, but with less than 10% left of the 150
CPU minutes. The whole-circuit transient and the trip seed miss the design review's 2.5 minutes
and 3 s (signoff/pending).

A second clean-clone run, after changes to documents and to tools outside CI only, took 1179 s
of wall time (19.6 minutes) and 7832 s of CPU (130.5 minutes), with the same figures in every
row and the same verdicts. Regulation took 407 s a run (520 s at most), model 231 s, a trip
seed 12.0 s, crossing 2.6 s and discharge 44 s. A third, after a change to the restart tool
alone, took 1017 s of wall time (17.0 minutes) and 6669 s of CPU (111.2 minutes), again with the
same figures and verdicts. The three runs used 111 to 138 CPU minutes, inside the 150 that one CI
run may use, which on two cores is about 56 to 69 minutes of wall time.

A fourth clean-clone run, after changes to documents alone, ran on another machine with 8
cores and took 2693 s of wall time (44.9 minutes) and 18403 s of CPU (306.7 minutes), with the
same figures in every row and the same verdicts, and ``.ci/run`` exited with 0. Every bench took
longer than in the first run: regulation 1065 s a run (1327 s at most), model 558 s, a trip
seed 38.3 s, discharge 96 s, pump 90 s and a crossing seed 4.5 s. The pump bench at tt, run
alone on that machine with nothing else running, took 63 s of CPU, against a mean of 43 s a
run over the five corners in the first run, with every core busy. That run misses the 30-minute aim and the 150 CPU minutes that
one CI run may use. On two cores of such a machine it would take about 150 minutes of wall
time, past the 120 after which a run does not land.

Earlier clean-clone runs, on the clockgen with one-shot timers and a single 75.5 us regulation
run, took 727 to 933 s of wall time and 76 to 104 CPU minutes.

A local run of the whole of signoff/alcove_lift.toml on the same design, made while other
simulations shared the machine, took 1371 s of wall time and 7471 s of CPU and gave the same
figures in every row.

Comparator decisions and the time step
--------------------------------------

The trip bench's decisions used to depend on the simulator's step. Its strobe source now has
corners every 0.5 ns from 202.5 to 209 ns of each 250 ns period, where the StrongARM
regenerates at every corner, and every 2 ns from there to 229 ns, where a latch left near
balance at ss_cold still diverges with a time constant near 3 ns. Each run stops once trip has
risen. A slow-ramp trip before 1 us, within 50 mV of the ramp's start, voids the run. The
cause, and the sweeps behind the spacing, are in the failure note "Trip bench decided against
the tap". All figures here are from the schematic.

We checked the bench against a scratch copy of itself with every step limit divided by ten
(tran step 2 ns in place of 20 ns, and the strobe corners between 200 and 230 ns ten times as
dense), run through a scratch configuration that differs from signoff/alcove_lift.toml only in
the trip deck. Each pair below comes from
``signoff sim CONFIG trip --corner CORNER --samples 0``, or ``--samples N`` for seeds 1 to N,
with ``--at reference=1.25`` for the moved reference.

================================  =========  ===============  ===============
Run                               Step       trip_v (V)       trip_fast_v (V)
================================  =========  ===============  ===============
tt, reference 1.2 V               bench      7.4688           7.3563
tt, reference 1.2 V               tenfold    7.4688           7.3563
ss_cold, reference 1.2 V          bench      7.4694           7.3585
ss_cold, reference 1.2 V          tenfold    7.4694           7.3586
tt, reference 1.25 V              bench      7.7688           7.7561
tt, reference 1.25 V              tenfold    7.7688           7.7561
ss_cold, reference 1.25 V         bench      7.7693           7.7583
ss_cold, reference 1.25 V         tenfold    7.7693           7.7583
================================  =========  ===============  ===============

Over seeds 1 to 18 at tt and 1 to 8 at ss_cold, the bench and the tenfold copy agreed within
0.02 mV and 0.13 mV (tt) and 0.17 mV and 0.08 mV (ss_cold) on trip_v and trip_fast_v. The
seeds that the earlier bench got wrong read as follows.

===============  ======================  =====================  ==================
Seed             Earlier bench (V)       Bench (V)              Tenfold (V)
===============  ======================  =====================  ==================
tt 11            7.3687                  7.4688                 7.4688
tt 13            7.3686                  7.5188                 7.5188
tt 16            7.3690                  7.4689                 7.4689
tt 17            7.3691                  7.4188                 7.4188
tt 18            7.3685                  7.4439                 7.4439
===============  ======================  =====================  ==================

The earlier bench (a 20 ns step and no strobe corners) read 7.3687 V and 7.9560 V at tt with
the reference at 1.25 V, a tap-high decision with the tap about 65 mV low and a missed one.
Over 40 seeds at tt it read trip_v 7.3685 to 7.5189 V with a sigma of 0.0469 V, and
trip_fast_v 6.3552 to 7.5561 V. Seven slow readings near 7.369 V (seeds 11, 13, 16, 17, 18,
35, 37) and two fast readings of 6.355 V (seeds 7 and 35) were false decisions. The bench now
reads trip_v 7.4188 to 7.5189 V with a sigma of 0.0310 V, and trip_fast_v 7.3561 to 7.5561 V
with a sigma of 0.0316 V. An intermediate bench with the 0.5 ns corners only read 7.4943 V for
seed 2 at ss_cold, against 7.4699 V from the bench and 7.4701 V from the tenfold copy. That
seed's decisive input lies within 0.4 mV of its threshold. The nominal figures at ss_hot
(7.4692 and 7.3581 V), ff_cold (7.4685 and 7.3551 V) and ff_hot (7.4685 and 7.3552 V) did not
move.

CPU time of one run, from ``/usr/bin/time`` on ``signoff sim`` at ``--samples 0``, median of
five runs that alternated between the two benches on the shared machine:

=========  ===================  ===========
Corner     Earlier bench (s)    Bench (s)
=========  ===================  ===========
tt         8.9                  7.6
ss_cold    7.7                  8.0
=========  ===================  ===========

The 40 seeds at tt took 349 s of CPU before and 342 s after with two runs at once, 8.7 and 8.6
s a seed. Readings on the same machine under other load ranged from 7.2 to 12.2 s a run. The
tenfold copy takes about 55 s a run.
The trip bench now takes its strobe from the clockgen, and its corners sit every 0.5 ns from
3.5 to 14.5 ns after each clk edge and every 2 ns to 54.5 ns. Its tenfold copy (tran step 2 ns,
corners every 0.05 ns and 0.2 ns over the same spans, run from a scratch configuration as
above) read the same figures within 0.1 mV:

================  ==========  ===============
Run               trip_v (V)  trip_fast_v (V)
================  ==========  ===============
tt, bench         7.4689      7.3571
tt, tenfold       7.4690      7.3571
ss_cold, bench    7.4696      7.3599
ss_cold, tenfold  7.4696      7.3598
================  ==========  ===============

Whole-circuit runs
~~~~~~~~~~~~~~~~~~

With a 20 ns maximum step the regulation bench held latch events that nothing drove (the
failure note "Latches changed state in one step of the whole-circuit run"). The regulation
bench, the discharge bench's re-enable run and the model's start-up run now keep every step at
2 ns or below with a charge tolerance of 1 fC. The regulation and start-up runs also look for
a resolved StrongARM that changes sides while strobe is steady, and for a change of phase with
the toggle shut, and make the run again with the next step limit (1.3 ns) when they find one.
tools/decisions.tcl then judges every run that is kept, and voids it on any event.

The first runs with 2 ns and 1 fC read no event at the five corners at tt's supply and at 2.0 V.
On the current design (the phase-line park switches in place) the settled run at ss_cold and
2.0 V showed two StrongARM flips at 4.736 and 11.236 us with strobe at 2.0 V and the tap and
reference sides resolved, the first about 1 ns before strobe_off's reader switched. The decision
check voided that run. With the retry the same corner reran its settled run at 1.3 ns and
passed the check, with 208 strobe pulses and 86 windows and no event.

We ran the regulation bench with every step limit divided by ten (``step_scale=0.1`` in a
copy of the deck that signoff wrote for ``signoff sim signoff/alcove_lift.toml regulation
--corner CORNER --samples 0``, run by ngspice in its own folder and followed by the same
post-processing). Both runs are on the extracted pump, before the latch check was added, so
each made one attempt. The settled run at tt held 117,525 points against 24,800.

==================  ==========  ===========  ==========  ===========
Figure              tt, bench   tt, tenfold  ss_cold,    ss_cold,
                                             bench       tenfold
==================  ==========  ===========  ==========  ===========
startup_us          21.009      21.010       33.556      33.553
vout_min_v          7.4103      7.4098       7.4292      7.4243
vout_max_v          7.6043      7.6043       7.5771      7.5770
vout_avg_v          7.5402      7.5402       7.5258      7.5257
idd_ua              7.302       7.326        6.566       6.591
discharge_us        0.2285      0.2284       0.3037      0.3042
settled_step_v      0.13033     0.13032      0.10016     0.10015
settle_change_pct   1.705       1.705        0.947       0.949
stress_pct          77.1        77.1         76.8        76.8
junction_forward_v  1.036       1.037        1.102       1.103
well_forward_v      0.410       0.410        0.535       0.545
lowest_node_v       -0.187      -0.186       -0.156      -0.154
decision events     none        none         none        none
==================  ==========  ===========  ==========  ===========

Every figure agrees within 5 mV or 1% but one. At ss_cold well_forward_v read 0.545 V on the
tenfold step against 0.535 V, 10 mV apart. It is the peak of a transient of about 200 ns after
enable (stage 2), and it misses its 0.3 V row on both steps (signoff/pending). vout_min_v at
ss_cold differs by 4.9 mV. The tenfold run at tt took about 13 minutes of CPU, read from the
process table shortly before it ended.

The pump and crossing benches hold the clockgen, and the pump bench the comparator too, at a
1 ns maximum step, and CI runs no decision check on them. Copies of their decks from the latest
CI run, saving the decision nodes, were run once. tools/decisions.tcl read no event in the pump
bench's 36 strobe pulses and windows at tt, ss_cold and ff_hot, and in the crossing bench at tt
and ff_hot phase changed three times in three windows, each inside its window. The pump
currents of those copies agree with the CI run within 0.3% and the crossing fractions within
0.001.

Step control in the whole-circuit runs was chosen from scratch runs at tt and 2.0 V on an
earlier clockgen. Against 70.3k points for 2 ns and 1 fC, a global 1 ns step took 74.7k points
(6% more) and 2 ns with breakpoints every 0.5 ns across the strobe's end 85.2k (21% more), with
the same figures. 2 ns with the default charge tolerance left six StrongARM flips, and 1 fC at
5 or 20 ns left 13 and 15.
