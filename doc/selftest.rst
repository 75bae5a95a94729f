Self-test sequencer
===================

The sequencer measures the macro's start-up for a production tester. It counts clk cycles from
the rise of en to the first rise of trip, compares the count with two bounds set on pins, and
reports done and pass. It sits on vccd in sky130hd cells (rtl/selftest.sv) and sees the macro
only through trip, so it never touches vdd.

Ports
-----

================  =========  ===============================================================
Port              Direction  Function
================  =========  ===============================================================
clk               input      2 MHz clock, the same clock that drives the macro
rst_n             input      asynchronous reset, active low, clears every flop
en                input      the macro's enable, asynchronous to clk
trip              input      the macro's comparator output, asynchronous to clk
low_bound[9:0]    input      lowest passing count, in clk cycles
high_bound[9:0]   input      highest passing count, in clk cycles
done              output     1 once a run has ended, by a trip or by the time-out
pass              output     1 when the run ended on a trip with low_bound <= count <= high_bound
timeout           output     1 when no trip came within 1023 cycles (done is then 1 and pass 0)
count[9:0]        output     cycles from the en rise to the trip rise, valid while done is 1
================  =========  ===============================================================

The bounds are pin straps. They must be stable while a run is open, because they are read on
the edge that ends it. Bounds with low_bound above high_bound pass nothing.

Sequence
--------

en and trip each pass through their own two-flop synchroniser, so both reach the counter two
edges late and the latency cancels. The count is therefore the number of rising clk edges
between the first edge that reads en high and the first edge that reads trip high, counted
from 1. One cycle is 500 ns, and a count of 54 is 27 us.

- A run starts on the edge that sees the synchronised en rise. It clears done, pass and
  timeout and loads count with 1.
- The run is armed only after trip has read 0 at or after the en rise. The comparator latch in
  the macro can hold a 1 from before the rise, and a count must never end on that stale value.
- Once armed, the first edge that reads trip high ends the run. count holds, done is set, and
  pass is set if the count lies within the bounds. done rises two edges after the raw trip is
  first sampled high.
- With no trip by the time count reaches 1023 (511.5 us), the run ends with done and timeout
  set and pass clear, on the 1025th edge after the en rise.
- A run ends without done if en falls. The results of a finished run are kept after en falls,
  so the tester can read them with the pump stopped. The next en rise starts a fresh run.

The shortest possible count is 1 (trip low on the edge that first reads en high, then high on
the next), so a lower bound of 0 or 1 means no lower bound.

Reset
-----

rst_n clears the synchronisers, the counter and every output at once, without a clock edge.
Its release goes through a two-flop reset synchroniser, so the sequencer samples en and trip
from the third clk edge after rst_n rises. The reset clears the en synchroniser to 0, which means
that en already high at the release counts as a rise. A macro powered up with en tied high
therefore runs its self-test on the first start. A tester that resets the sequencer in the
middle of a run should drop en as well, because the pump keeps charging through the reset and
the run that follows starts on a part-charged output.

Testbench
---------

tests/selftest/selftest_tb.sv drives the real-number model of the macro (model/alcove_lift.sv,
at its typical parameters) with clk and en, and feeds the model's trip to the sequencer through
1 ns of driver delay. A few cases feed the sequencer a trip made by the testbench instead, to
place it on an exact edge. Inputs change on falling clk edges, away from the sampling edges.

A reference process in the testbench applies the timing rules above to the sequencer's own
inputs, edge by edge, and gives the expected count and the edge after which done must rise.
Every finished case is checked against both, and against its written expectations:

===============================  ======================================  ==================================
Case                             Stimulus                                Expected
===============================  ======================================  ==================================
reset                            reset with no clock edge, then 3 edges  all outputs 0 at once and after
nominal_pass                     model trip, bounds 20 to 400            pass, count 30 to 200
count_below_bounds               low bound 8 above the nominal count     done, no pass, count below the bound
count_above_bounds               high bound 8 below the nominal count    done, no pass, count above the bound
bounds_full_range                bounds 0 to 1023                        pass
bounds_both_zero                 bounds 0 and 0                          done, no pass
count_at_low_bound               bench trip at edge 100, bounds 100-200  pass, count 100
count_one_below_low_bound        bench trip at edge 99                   no pass, count 99
count_at_high_bound              bench trip at edge 200                  pass, count 200
count_one_above_high_bound       bench trip at edge 201                  no pass, count 201
count_first_edge                 bench trip at edge 1, bounds 0 to 1     pass, count 1
count_top_of_range               bench trip at edge 1023, bounds 1023    pass, count 1023, no time-out
no_trip_timeout                  vref 2.5 V, target beyond the pump      time-out, count 1023, done on edge 1025
trip_high_at_enable              trip forced high over the en rise       pass, count within 2 of nominal
trip_as_en_drops                 bench trip on the edge that reads en 0  no done
en_dropped_and_raised            en low after 20 edges, up 10 later      fresh run, pass
reset_mid_count                  reset after 20 edges, en kept high      outputs 0 at once, fresh run, count below nominal
clock_after_enable               clk stopped, en up, clk 5 us later      pass, count within 2 of nominal
reset_and_enable_before_clock    reset and en with clk stopped           pass, count up to 4 below nominal
===============================  ======================================  ==================================

From the first reset on, every output port that reads x or z at a falling clk edge or at a
case check adds one to the unknown-output count. The testbench prints a line for each case
and then its totals, and tools/selftest.tcl turns them into the figures failures and
unknown_outputs. It fails the run if the totals are missing or disagree with the case lines.

``make selftest`` runs it and fails on any failed case or unknown output. In sign-off it is
the command bench selftest, held to 0 failures and 0 unknown outputs.

The run of ``signoff sim signoff/alcove_lift.toml selftest --corner tt --samples 0`` on the
real-number model at its typical parameters gave 0 failures and 0 unknown outputs in 3.5 s of
CPU, 2.3 s of it in Icarus. The nominal count was 54 (27 us) on the model (about 46 on the
transistors' first trip at tt), and the restarts after a reset or a stopped clock gave 29, 55 and
53.

A planted fault (tests/faults/stale_trip_armed.patch) arms the run at the en rise. The
trip_high_at_enable case then ends at a count of 1, and selftest_failures reads 1.

Flow
----

flow/selftest.tcl takes the sequencer through the kit's stock OpenROAD flow (ORFS, platform
sky130hd) to a routed design. It writes its config.mk, its SDC and a report hook into the build
folder at run time, and runs with a fixed router seed and at most two cores.

- Synthesis reads the SystemVerilog with Yosys's slang front end.
- The flow times and repairs two corners. The slow one is ss at -40 C and 1.60 V, which is
  slower than ss at 100 C at that supply. The fast one is ff at -40 C and 1.95 V, the faster
  of the two ff views at 1.95 V on lightly loaded arcs. The kit has no 85 C view.
- The clock is 500 ns. The bounds and outputs get 100 ns of external delay. en, trip and rst_n
  only feed synchronisers, so they have a 10 ns maximum delay to their first flop and no hold
  check.
- Cells and nets are derated by 5% early and late. The flow's final SDC must still hold the
  derates, or the bench fails.
- The die is 80 um square with a 60 um core.

After the final extraction the hook writes each corner's worst setup and hold paths to
6_corner_slacks.rpt. The bench reads the worst slack over both corners from it, and counts
the routing DRC entries in 5_route_drc.rpt and the violating nets in the router's antenna
report. The reading is in tools/logic_reports.tcl and is tested in tests/parts/logic.tcl on
cut-down reports from this flow.

These figures come from ``signoff sim signoff/alcove_lift.toml flow --corner tt --samples 0``,
which took 82 s of wall time and 83 s of CPU on two cores. They are for the routed sequencer
with its extracted wiring.

==========================  ==========  ==========
Figure                      slow        fast
==========================  ==========  ==========
Worst setup slack (ns)      9.261       9.807
Worst hold slack (ns)       0.641       0.155
==========================  ==========  ==========

=============================  =============================
Result                         Value
=============================  =============================
flow.setup_slack_ns            9.261
flow.hold_slack_ns             0.155
flow.violations                0 (routing DRC 0, antennas 0)
Cells                          22 flops, 557 instances with taps and fill
Design area                    1881 um2, 55% of the core
=============================  =============================

The worst setup slack is that of the 10 ns bound on trip into its first flop. The
clock-to-clock paths have about 390 ns of slack at the slow corner.
