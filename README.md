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
 vref ---> [ comparator: StrongARM, SR latch, trip driver ] <---- tap ---- [ divider: 50 res_xhigh_po units ] <------+
               |                                               |
 trip <--------+                                               +----> [ buffer: rail-to-rail class-AB ] ----> atest
 test -----------------------------------------------------------------------^
```

## Results

RESULTS_TABLE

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
| `make sim CORNER=ss VDD=1.6 TEMP=-40` | regulation bench on transistors at those conditions (default tt, 1.8 V, 27 C). Prints start-up time, regulated minimum, maximum and mean, supply current and discharge time, and writes a PNG of vout to build/sim/ |
| `make test` | the test command: the project's own tests, then `signoff run` on every configuration in signoff/ |

`make layout`, `make pex`, `make sweep-overlap` and `make selftest` are not built yet. They
stop with an error and are listed in signoff/pending.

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
| gnuplot-nox | PNG plot of `make sim` (installed by .ci/run) |

Every package that the specification names is served on this machine, so nothing was
replaced.
