# alcove-lift

alcove-lift is a SKY130 hard macro that lifts a 1.6 to 2.0 V supply to a regulated 7.5 V for
the electrostatic self-test electrode of a MEMS inertial sensor (10 pF, 2 nA). A six-stage
Favrat charge pump does the lifting. It is driven by crossing clocks, whose rising and falling
edges cross near mid-supply instead of leaving a non-overlap gap, which cuts the reverse
currents during clock transitions ("Crossing clock scheme for the Favrat charge pump",
section III). A clocked comparator on a res_xhigh_po divider gates the pump clock, a
thick-oxide switch set empties the pump at disable, and a class-AB buffer brings the divider
tap to a test pin for a production tester.

```
             vccd                          vdd (1.6 to 2.0 V)                        up to 8.1 V
 clk ---> [ clockgen: input buffers, strobe, clock gate, crossing drivers ] --phi1/phi2--> [ pump: 6 Favrat stages ] --+--> vout
 en  --->      ^ pump_on                   | strobe                                                v1..v5 |              |
               |                           v                                                [ discharge ] <---- en ----+
 vref ---> [ comparator: StrongARM, SR latch, trip driver ] <---- tap ---- [ divider: 25 res_xhigh_po units ] <------+
               |                                               |
 trip <--------+                                               +----> [ buffer: rail-to-rail class-AB ] ----> atest
 test -----------------------------------------------------------------------^
```

## Results

Every figure below comes from the latest clean-clone CI run of `signoff run` (doc/runs.rst, Bench run times) on signoff/alcove_lift.toml and
signoff/pump.toml, at the five locked corners: tt (1.8 V, 27 C), ss_cold and ss_hot (1.6 V, -40
and 85 C, resistors and capacitors high), ff_cold and ff_hot (2.0 V, -40 and 85 C, low). The pump
array is drawn, so every bench that holds the pump (regulation, pump, crossing, discharge,
overlap, model) runs on its extracted netlist, with the other blocks on the schematic. The trip
and buffer benches hold no pump and run on the schematic. Worst is the figure nearest its limit,
and Where names the run that set it.

| Row | Limit | Worst | Where | Best |
|---|---|---|---|---|
| Regulated output, mean, typical | 6.9 to 8.1 V | 7.540 V | tt | 7.540 V |
| Regulated output, mean | 6.9 to 8.1 V | 7.524 V to 7.557 V | every corner | |
| Start-up to 7.0 V, 10 pF and 2 nA | at most 80 us | 33.6 us | ss_cold | 16.7 us |
| Regulated output, lowest, ripple included | at least 6.9 V | 7.406 V | ss_hot | 7.429 V |
| Regulated output, highest, first trip included | at most 8.1 V | 7.637 V | ff_cold | 7.576 V |
| Trip point sigma, comparator and divider mismatch | at most 0.2 V | 0.039 V | tt, 40 seeds | |
| Supply current, regulated, test mode off | at most 40 uA | 7.30 uA | tt | |
| Output below 0.5 V after disable | at most 20 us | 0.36 us | ss_hot | 0.15 us |
| Device voltage against kit rating, 2.0 V, whole run | at most 100% | 78.2% (a stage 6 bulk MIM) | ss_cold at 2.0 V | 77.6% |
| Pump current into 8.0 V beyond the divider | at least 1 uA | 3.85 uA | ss_cold | 6.45 uA |
| Pump current into 8.0 V, pump configuration alone (extracted) | at least 1 uA | 3.85 uA | ss_cold | 6.45 uA |
| Crossing, phi1 rising and phi2 falling, share of vdd | 0.3 to 0.7 | 0.597 | ss_hot | 0.539 |
| Crossing, phi1 falling and phi2 rising, share of vdd | 0.3 to 0.7 | 0.556 | ff_hot | 0.538 |
| Crossing, rising, 200 seeds at 1.6 V, -40 and 85 C | 0.3 to 0.7 | 0.613 | 85 C, seed 67 | |
| Crossing, falling, 200 seeds at 1.6 V, -40 and 85 C | 0.3 to 0.7 | 0.581 | 85 C, seed 61 | |
| Test pin error, mean and 3 sigma, 40 seeds | -20 to 20 mV | -4.80 mV | ss_hot | |
| Test buffer phase margin, 30 pF and 100 kOhm | at least 55 deg | 74.6 deg | ff_cold | 84.9 deg |
| Test buffer start-up to within 20 mV | at most 50 us | 5.94 us | ss_cold | 1.39 us |
| Model start-up to 7.0 V (model) | at most 80 us | 35.3 us | ss_cold | 17.5 us |
| Model start-up against the transistors | at most 10% | 9.85% | ss_hot | 4.54% |
| Trip point taken by the model (project row, schematic) | 7.1 to 7.8 V | 7.456 V | tt | |
| Self-test bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | Icarus, 19 cases | |
| Sequencer flow, worst setup and hold slack, slow and fast | at least 0 ns | 9.26 ns and 0.155 ns | OpenROAD, 5% derate | |
| Sequencer flow, routing and antenna violations | 0 | 0 | OpenROAD | |
| Step per pump edge, change over the settled run (project row) | at most 5% | 1.92% | ff_hot | 0.95% |
| p-well above its deep n-well, whole run (project row) | at most 0.3 V | 0.545 V (open) | ff_cold | 0.117 V |
| Junction forward bias, whole run (project row) | at most 0.5 V | 1.137 V (open) | ff_cold | 0.930 V |
| Lowest pump or discharge node, whole run (project row) | at least -0.3 V | -0.491 V (open) | ff_hot | -0.156 V |
| Discharge bench, from 8.1 V, output below 0.5 V (project row) | at most 20 us | 0.37 us | ss_hot | 0.15 us |
| Discharge bench, highest pump node after 20 us (project row) | at most 0.5 V | 58 uV | ss_hot | 11 uV |
| Discharge bench with warm re-enable, p-well above its deep n-well (project row) | at most 0.3 V | 40 mV | ff_hot | 1 mV |
| Discharge bench with warm re-enable, junction forward bias (project row) | at most 0.5 V | 1.125 V (open) | ff_cold | 0.923 V |
| Discharge bench with warm re-enable, lowest node (project row) | at least -0.3 V | -0.052 V | ss_cold | -0.039 V |
| Discharge bench with warm re-enable, device voltage at 2.0 V (project row) | at most 100% | 81.8% (a stage 6 bulk MIM) | every corner | |
| Crossing over non-overlapping clocks, pump current (stretch) | at least 5% | 0.03% (missed) | ff_cold | 0.32% |
| Model overlap sweep peak against the crossing point (stretch) | within 1 ns | 0 ns | tt | |

signoff/pump.toml ends with SIGNOFF PASS. signoff/alcove_lift.toml ends with SIGNOFF OPEN: every
required row of the specification is met, and four of the project's own rows are open and listed in
signoff/pending. Start-up from an empty pump, and the warm re-enable, forward-bias the flying-node
junctions by up to 1.14 V and lift the stage 2 p-well above its deep n-well by up to 0.55 V, and
at ff_hot a stage 2 flying node falls to -0.49 V during start-up. Fourteen attempts inside the
pump are recorded in doc/failures/pump-start-junctions.md. The pump array (74250 um2) passes
Magic's and KLayout's DRC and netgen LVS in the same run. The five planted faults (a Miller
capacitor in the buffer, a divider unit of the wrong width, a sequencer that arms on the stale
trip, phases left unparked while en is low, and a missing via in the pump layout) are each caught
by their rows. The stretch row on crossing clocks is missed (doc/overlap.rst). The real-number
model (model/alcove_lift.sv) and its bench are described in doc/model.rst, the self-test
sequencer, its Icarus bench and its OpenROAD flow in doc/selftest.rst, and the overlap and sweep
benches in doc/overlap.rst. The datasheet is doc/datasheet.rst. Runs kept outside CI (trip point
across corners, restart, supply current by block, settled pump current, block crossings,
decisions against the time step, bench run times) are in doc/runs.rst, and the review cases
with what covers each are in doc/design_review.rst.

![pump array](doc/plots/pump_layout.png)

The drawn pump array, six stages from vdd (left) to vout (right), written by `make layout-plot`.

![vout at the five corners](doc/plots/vout_corners.png)

vout over the regulation bench's cold run at the five corners, on the extracted pump with the
other blocks on the schematic, drawn by `make datasheet-plots` from the runs of the CI run
recorded in doc/runs.rst: start-up from en at 1 us, the first trip, and the disable 4 us after
it.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.6 to 2.0 V | analog supply of every block |
| vccd | supply | 1.60 to 1.95 V | logic rail, trip output driver only |
| vss | supply | 0 V | ground and substrate |
| clk | input | vccd | 2 MHz pump clock |
| en | input | vccd | 1 runs the pump, 0 stops it and discharges vout and the pump nodes |
| test | input | vccd | 1 powers the test buffer |
| vref | input | 1.2 V | reference from the host bandgap, about 10 kOhm source |
| vout | output | 0 to 8.1 V | regulated output to the electrode |
| atest | output | 0 to vdd | buffered divider tap in test mode, high impedance otherwise |
| trip | output | vccd | comparator decision, 1 while vout is above target |

Every device on vdd is a 5 V class device (g5v0d10v5 or the native 5 V nMOS), because the
1.8 V devices are rated to 1.95 V and vdd reaches 2.0 V.

## Use

| Command | What it does |
|---|---|
| `make sim CORNER=ss VDD=1.6 TEMP=-40` | regulation bench on transistors at those conditions (default tt, 1.8 V, 27 C). Shows the simulated time every 5 us while it runs, then prints start-up time, regulated minimum, maximum and settled mean, the settled step per pump edge and its change, supply current, discharge time, the device ratings figure, the largest junction and well forward bias and the lowest pump node, and writes a PNG of vout to build/sim/ |
| `make crossings` | shortest bench of each block, nominal, at supply, temperature and resistor and capacitor corners crossed against the locked corners, beside the nearest locked corner (outside CI, about 14 minutes on two cores, recorded in doc/runs.rst) |
| `make test` | the test command: the project's own tests, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws the pump array in Magic from the kit's device generators (layout/pump.tcl), runs Magic's DRC, KLayout's DRC and netgen LVS against spice/pump.spice, and extracts capacitance. Build output goes to build/layout/ |
| `make layout-plot` | writes doc/plots/pump_layout.png from the drawn array |
| `make pex CORNER=tt` | pump and regulation benches at one corner on the extracted pump and on the schematic, each figure beside its schematic value |
| `make selftest` | the self-test sequencer's Icarus bench around the real-number model. Prints each case, the failures and the unknown outputs, and fails on any of either (a few seconds) |
| `make flow` | takes the sequencer through the stock OpenROAD flow to a routed design in build/flow/ and prints the worst setup and hold slack over the slow and fast corners and the routing and antenna violations (about 1.5 minutes on two cores) |
| `make sweep-overlap` | transistor points of pump current against phase overlap on the extracted pump, the model's overlap terms fitted to them, and the model's sweep from 5 ns of gap to 5 ns of overlap at tt, written to doc/overlap_sweep.csv and doc/plots/overlap_sweep.png (about 100 s of CPU, doc/overlap.rst) |
| `make datasheet-plots` | redraws the datasheet's plots of vout at the five corners, pump current against output voltage (the model in Icarus beside the pump bench), the crossing points over 200 seeds and the buffer's loop gain from the runs of a whole `signoff run signoff/alcove_lift.toml` (RUNS=build/signoff/alcove_lift/spec by default), in under a minute |

The two stretch rows on crossing clocks are recorded in doc/overlap.rst. Crossing clocks raise the
extracted pump's current into 8.0 V by 0.03 to 0.32% over non-overlapping clocks with the same
edges, against the 5% of the stretch row, and the model's overlap sweep peaks at the crossing
point (0 ns, within the row's 1 ns).

## Sign-off

`signoff` is the project's sign-off command and is needed to run the tests. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list (signoff/pending), which CI prints. signoff/alcove_lift.limits.toml
is a copy of the locked specification rows, and signoff/alcove_lift.toml adds the cells,
benches and the project's own rows.

## Tools

| Tool | Use |
|---|---|
| signoff | sign-off of every row (only SIGNOFF PASS is signed off) |
| ngspice 45 | every bench |
| SKY130 PDK (sky130A, in $PDK_ROOT) | device models |
| Tcl 8.6 (tclsh) | stress measurement, make sim driver, tests |
| GNU make | the commands above |
| gnuplot-nox | PNG plots of `make sim`, `make sweep-overlap` and `make datasheet-plots` (installed by .ci/run) |
| Icarus Verilog 13 (iverilog, vvp) | self-test sequencer bench and the overlap sweep, both around the model |
| OpenROAD flow scripts (in $FLOW_HOME), Yosys, OpenROAD | sequencer synthesis, placement and routing |

Every package that the specification names is served on this machine, so nothing was
replaced.
