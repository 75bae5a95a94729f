Real-number model
=================

model/alcove_lift.sv is a real-number SystemVerilog model of the whole macro for Icarus
(``iverilog -g2012``). It has the macro's ports, with vref, vout, atest and the supplies as
real ports. The self-test bench and the model's overlap sweep run on it, and CI compares its
start-up with the transistors at every corner through the model bench.

Equations
---------

The pump is six stages in a chain of nodes from v0 (vdd) to v6 (vout). At every phase edge
each stage moves a packet from its input node to its output node::

  q(k) = max(0, min((v(k-1) + g vdd - v(k)) T / R, Qmax))

where g is the stage's open-circuit gain (its open-circuit step as a share of vdd), R the stage
resistance at the 2 MHz characterisation clock and T its 250 ns half period. Qmax is the packet
limit. A Favrat stage's pMOS switches cut off once the stage's step falls below their threshold,
so a stage moves at most about C (vdd - Vtp) an edge however large its step is. Start-up is
therefore charge-limited, and a model from R and g alone reaches 7.0 V far too early.

Each node v1 to v5 has its own capacitance Cn, which stands for the flying capacitors and
parasitics that it shares the packets with. vout carries the 10 pF load, the pump's own output
capacitance and the divider. An edge moves its packets in eight slices, each computed from the
node voltages left by the one before, because a node holds only about twice the charge that a
stage moves per volt and a single step would ring. The linear part of the slices sums to the
same held-output current as one step, (vdd (1 + 6 g) - vout) / 6R.

Overlap and gap losses act on every packet: each stage's packet at an edge is reduced
by the overlap loss times the overlap in ns, or the gap loss times the gap, and never below
zero. Both losses are zero by default, so the defaults describe the crossing clocks as built.

Between edges the divider (R_div) and the 2 nA load discharge vout. At each clk edge the
comparator strobes 4.9 ns later and compares vout with the threshold scaled by vref / 1.2 V. Its
latch holds the decision, and the phase edge 61.8 ns after the clk edge moves only while the
latch is clear. The latch is cleared while en is low. With en low, vout and v1 to v5 decay with
a 55 ns time constant, which gives the discharge bench's 0.153 us from 8.1 V to 0.5 V at tt.
In test mode atest is the tap, ratio times vout, and 0 V otherwise.

With ``+hold_v=V`` vout is held at V, the comparator no longer gates the edges (en must still
be high), and ``delivered_c`` adds up each stage 6 packet less the divider's draw at V.

Parameters
----------

=================  ============================================================  ==========================
Plusarg            Meaning                                                       Source
=================  ============================================================  ==========================
stage_res          stage resistance R (ohm)                                      pump run, two held outputs
stage_gain         open-circuit gain g of a stage                                pump run, two held outputs
packet_max         packet limit Qmax (C)                                         pump run, low output
node_cap           capacitance Cn of each of v1 to v5 (F)                        pump run, MIM unit
out_cap            pump and divider capacitance on vout, beyond the load (F)     pump run, MIM unit
threshold          vout-referred trip point with vref at 1.2 V                   trip run
divider_res        divider resistance (ohm)                                      pump run, 8.5 V held
divider_ratio      tap over vout                                                 pump run, 8.5 V held
discharge_tau      discharge time constant (ns)                                  discharge bench at tt
strobe_delay       clk edge to strobe (ns)                                       pump bench at tt, 4.9 ns
edge_delay         clk edge to phase crossing (ns)                               pump bench at tt, 61.8 ns
load_cap           load capacitance, 10 pF                                       bench load
load_current       load current, 2 nA                                            bench load
hold_v             held output (V)                                               set by a bench
overlap_ns         phase overlap (> 0) or gap (< 0) in ns                        set by a bench, default 0
edge_loss_overlap  charge lost per stage and edge for each ns of overlap (C/ns)  set by a bench, default 0
edge_loss_gap      charge lost per stage and edge for each ns of gap (C/ns)      set by a bench, default 0
=================  ============================================================  ==========================

The defaults in the model are the model bench's figures at tt.

Model bench
-----------

The model bench (``command = "tclsh tools/model.tcl"``) runs at every corner on the extracted
pump and the schematic of the other blocks, through the header and netlist that signoff gives
it. Its decks are in model/, and the fit is in tools/model_fit.tcl.

- model/pump.sp holds vout at 9.5 V and 8.5 V from settled levels and averages the current
  into the hold and the divider's draw over eight edges. The two points give the output
  resistance 6R and the open-circuit voltage vdd (1 + 6 g). Both lie above the knee of the
  pump's current at every corner. The knee is near 7.3 V at tt and 8.2 V at ss_cold, where the
  pump at 8.0 V is already charge-limited.
- The same deck holds vout at 2.5 V twice. Settled, as in the pump bench, the chain carries the
  packet of its weakest stage. From empty, stage 1 draws the packet of a fresh chain from vdd,
  measured in a source in series with the pump's vdd pin from 1 us to 5 us (16 edges). Qmax is
  the mean of the two. A MIM unit on a 1 V/us ramp in the same deck gives the corner's unit
  capacitance. Cn is 4.68 units (two flying branches of two units, their top-plate extraction
  and the stage's bulk capacitor) and the output capacitance is 2.79 units (one flying branch,
  stage 6's bulk capacitor and the divider's compensation seen from vout).
- model/trip.sp ramps vout at 0.1 V/us from 6.6 V into the divider and comparator, with the trip
  bench's strobe. The threshold is the midpoint of vout at the deciding strobe and at the one
  before, so it is resolved to 25 mV.
- model/startup.sp runs the whole macro on transistors, with the regulation bench's inputs
  and loads and its guard against a false divider state, from enable until vout passes 7.0 V.
- The model then runs in Icarus (model/startup_tb.sv) with the fitted parameters and the
  regulation bench's clock and enable, to 7.0 V.

The bench prints ``startup_us`` (the model), ``transistor_startup_us``, ``startup_error_pct``
(the difference as a share of the transistor figure) and every fitted parameter. It fails when
a run fails, a log holds an error, or a figure is missing. The rows model_agreement (10%) and
model_startup (80 us) judge it at every corner, and the project row model_threshold holds the
threshold within 7.1 to 7.8 V at tt. That band leaves the 6.9 to 8.1 V window for the first-trip
overshoot (0.18 V at ff_hot), the ripple below the trip (0.06 V) and three sigma of trip
mismatch (0.09 V). The planted fault tests/faults/divider_unit_width.patch places one bottom
unit of the divider as the 0.69 um cell. In ``signoff run signoff/alcove_lift.toml --only
faults`` it moved the threshold to 8.456 V at tt and failed model_threshold. That run was
stopped during its clean pass over every row, which repeats the whole specification.

Results
-------

From the model runs of the latest clean-clone CI run (doc/runs.rst), pump extracted and the
other blocks on the schematic. Time is that of each run's folder, with every core busy.

========  ================  ======================  =====  ========
Corner    Model start-up    Transistor start-up     Error  Time (s)
========  ================  ======================  =====  ========
tt        23.01 us          21.01 us                9.52%  235
ss_cold   35.26 us          33.56 us                5.07%  329
ss_hot    27.51 us          25.04 us                9.85%  260
ff_cold   20.51 us          19.01 us                7.89%  233
ff_hot    17.51 us          16.75 us                4.54%  192
========  ================  ======================  =====  ========

=======  ========  ======  =========  =======  =========  =============  ============  =======
Corner   R (kOhm)  g       Qmax (pC)  Cn (pF)  Cout (pF)  Threshold (V)  R_div (MOhm)  Ratio
=======  ========  ======  =========  =======  =========  =============  ============  =======
tt       115.54    0.9683  1.8690     4.676    2.787      7.4561         12.689        0.16019
ss_cold  106.98    0.9777  1.3182     5.258    3.134      7.4312         14.597        0.16013
ss_hot   102.61    0.9699  1.7291     5.258    3.134      7.4312         14.595        0.16015
ff_cold  127.57    0.9581  1.8925     4.126    2.460      7.4560         10.787        0.16023
ff_hot   126.33    0.9533  2.2832     4.126    2.460      7.4560         10.788        0.16025
=======  ========  ======  =========  =======  =========  =============  ============  =======

The model is late at every corner, by 4.5 to 9.8%, against the 10% of model_agreement. On the
earlier clockgen (one-shot timers, phi2 parked high while en was low, 4 um pump pMOS) the same
bench read 0.03 to 2.73%. The transistors now start 1.0 to 3.0 us sooner, with the harder
phase drivers, the start from parked phases and the wider pump pMOS, while the fitted
parameters moved by 3.7% at most (Qmax at ss_cold). The model's start-up is set mostly
by its packet limit, which comes from a settled and an empty-chain pump run and does not see the
start from parked phases. The margin at ss_hot is 0.15 points, and refitting the packet limit is
open.

On the earlier clockgen the whole trajectory agreed, not only the 7.0 V point. At tt the model,
at its default parameters, passed 2, 4, 6 and 7 V at 4.01, 10.01, 18.51 and 23.26 us after
enable (model/startup_tb.sv with +target), and the transistors at 4.02, 10.52, 18.53 and 23.52
us. This comparison was not repeated on the current clockgen.

The threshold readings at ss_cold and ss_hot sit one 25 mV strobe step below the others, as the
decision at 7.444 V of vout fell the other way there.

Packet limit
------------

The packet limit needed most care. A source in series with the pump's vdd pin, in scratch runs
of the transistor start-up deck, showed how much charge stage 1 draws at each edge while the
chain fills:

- At tt it drew 1.78 to 1.83 pC an edge over the whole start-up, close to both low-output runs
  of the bench (1.81 pC settled, 1.85 pC from empty).
- At ss_cold it drew about 1.46 pC an edge while v1 was below 0.8 V and fell to about 1.2 pC as
  v1 rose to 1.3 V. The settled run at 2.5 V gives only 1.07 pC, probably because its upper
  stages, whose steps sit near 0.5 V there, carry less than stage 1 can. The fill from empty
  gives 1.47 pC.

With the settled packet alone and the corner's node capacitance the model read 42.3 us at
ss_cold, 21% late, and with the fill packet alone 31.5 us, 9% early. The mean of the two, which
the bench uses, follows the fall of the packet during start-up. The stored charge agrees: 170 pC
at tt and 186 pC at ss_cold entered the pump's vdd pin up to 7.0 V, of which the divider took an
estimated 7 pC and 9 pC, against 163 pC and 177 pC held in the model's nodes and output at
7.0 V.

The transistor figure itself moves by about 1.4% with the step sequence: the same start-up deck
at ss_cold with only a probe source added read 35.29 us against 34.80 us.

Tests
-----

tests/parts/model.tcl checks the fit on logs with known answers (120 kOhm and a gain of 0.9444
from two held points in either order, the packet limit, the MIM unit), and refuses a log with a
missing run, a garbled number, a repeated point, a current that rises with the output or no trip.
It runs the trip and start-up decks' measurement sections on waveforms with known answers, an
early trip, no trip and a missing node. In Icarus it checks that the model reaches 7.0 V with its
defaults, fails on a garbled parameter, delivers the expected held current (linear, overlap, gap
and charge-limited), regulates around its threshold, follows the tap in test mode and empties
its nodes at disable. The part takes about 4 s.

CI cost
-------

The bench adds about 16 CPU minutes at the five corners and about 3 more for its fault, to a CI
run that was already near its 100 CPU minutes (signoff/pending, budget_ci).

Not covered
-----------

- The overlap losses are zero by default. They come from a run with shifted phase edges, which
  this bench does not make.
- The test buffer has no bandwidth, offset or start-up time in the model, and its load does not
  act on the tap.
- The model's start-up time is quantised to the 250 ns between edges (about 1% at tt).
- The threshold is nominal. Comparator offset and divider mismatch are not in the model.
