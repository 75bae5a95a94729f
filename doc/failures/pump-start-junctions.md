# Pump junctions forward-biased during start-up from an empty pump

The regulation bench's cold run starts the pump from empty, and the discharge bench re-enables a
pump that has just been emptied. Both miss the junction rows. Every stage's p+ flying node rises
about 1 V above its n-well at the first phase edge after enable, and during the following 20 to
30 us of start-up the n+ flying nodes fall 0.6 to 0.8 V below their p-well at many edges. These
are the figures of the schematic pump, as `signoff sim` runs it with the pump's layout block
left out:

| Bench | Corner | junction_forward_v | well_forward_v | lowest_node_v |
|---|---|---|---|---|
| regulation | tt | 1.047 | 0.220 | -0.317 |
| regulation | tt at 2.0 V | 1.091 | 0.139 | -0.380 |
| regulation | ff_hot | 1.014 | 0.131 | -0.362 |
| discharge | tt | 1.040 | 0.103 | -0.330 |
| discharge | tt at 2.0 V | 1.083 | 0.138 | -0.401 |

With the extraction's well capacitances added (see below), stage 1's p+ flying node stays more
than 0.5 V above well1 for 1.0 us in all at tt, and the n+ nodes of stages 1 to 4 stay more than
0.5 V below their p-well for 85 to 585 ns each, spread over the start-up and the disable. The
settled run alone reads 0.43 V at tt and 0.52 V at ff_hot. The extracted pump was not run for
this note.

## Cause

We found three mechanisms. The first sets the 1 V peak, and the other two keep junctions
forward-biased through the start-up.

- First edge. While en is low both phases are parked low, so each stage's two flying nodes, its
  well and its input sit at one level (vdd in stage 1, ground above it). The first edge raises
  phi1 alone. The flying nodes still float, so the line carries almost no charge and steps from 0
  to 1.1 V in about 0.5 ns at tt (1.0090 to 1.0095 us), and every flying node on phi1 follows.
  The well switch of that branch has its gate on the other flying node, which does not move, so
  it conducts only once the rising node is |Vtp| above it, and the well sits at that same level.
  The junction therefore reaches about one threshold before any switch conducts, however wide the
  switch is. At 1.0095 us, fly3a was at 1.10 V with well3 at 0.07 V. Stage 1 is the same, with
  fly1a at 2.90 V and well1 at 1.86 V.
- Input clamps during start-up. A clamp (xvk) conducts whenever its stage's output sits |Vtp|
  below the higher of its input and its well, which holds through most of the start-up. It then
  ties the well to the stage input, below the higher flying node. In stage 1 it holds well1 at
  vdd. At tt, stage 1 spent 760 ns above 0.5 V in the first 6 us with xv1 and 13 ns without
  it. With the wells precharged (attempt 12 below), stage 5 at 1.50 us had well5 tied to v4 at
  1.14 V while fly5b was at 1.49 V, and the next edge took fly5a to 1.97 V.
- Small stage swing. Until the chain is charged a stage's input and output sit close together,
  so its flying nodes are only 0.6 to 0.9 V apart and its cross-coupled devices barely conduct.
  At each 0.5 ns edge the falling n+ node drops below the stage input before the 2 um nMOS can
  refill it.

The stage 2 p-well rising above well2 (see the note "Stage 2 p-well above its deep n-well after
enable") comes from the same first edges. On this schematic pump it reads 0.22 V at tt, 0.47 V
at ss_cold and 0.57 V at ff_cold.

## What was tried

Every attempt ran on the schematic pump with the extraction's well capacitances added to each
stage (56 fF from the deep n-well to the substrate, 10 fF from the p-well and 5.6 fF from the
stage output to the deep n-well). The run was the regulation bench's cold run, cut at 6 us,
which covers enable at 1 us and the next 20 phase edges. The figures come from the regulation
bench's own stress post-processing. The unchanged pump read 1.045 V at tt in this run, the same
as in the full cold run.

Each cell gives junction_forward_v, well_forward_v and lowest_node_v in volts. Stage 1 or stages
2 to 6 are listed apart where they differ from the worst.

| Attempt | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|
| 1. Unchanged pump | 1.05, 0.22, -0.20 | 1.10, 0.47, -0.17 | 1.14, 0.57, -0.31 | 1.02, 0.12, -0.27 |
| 2. No input clamp in stage 1 | 1.03, 0.51, -0.34 | 1.10, 0.52, -0.19 | 1.14, 0.69, -0.38 | 0.99, 0.39, -0.44 |
| 3. No input clamp in any stage | 1.06, 0.53, -0.21 | not run | not run | not run |
| 4. Clamps of two series pMOS gated by the flying nodes | 1.06, 0.53, -0.21 | not run | not run | not run |
| 5. Well switches of 8 um | 1.01, 0.10, -0.81 | 1.08, 0.14, -0.85 | 1.11, 0.22, -0.90 | 0.96, 0.09, -0.82 |
| 6. Pump nMOS of 4 um | 1.06, 0.12, -0.17 | 1.12, 0.29, -0.15 | 1.15, 0.41, -0.23 | 1.01, 0.11, -0.16 |
| 7. 2 kOhm in series with each phase input | 0.98, 0.25, -0.10 | 1.06, 0.57, -0.14 | 1.08, 0.66, -0.26 | 0.90, 0.18, -0.24 |
| 8. Bulk capacitors on both phases | 0.99, 0.26, -0.16 | 0.96, 0.20, -0.16 | 1.08, 0.40, -0.20 | 0.94, 0.15, -0.04 |
| 9. Stage 1 bulk capacitor on both phases, no xv1 | 1.02 (stage 1 0.62), 0.54, -0.26 | 1.09 (stage 1 0.61), 0.47, -0.19 | 1.12 (stage 1 0.65), 0.70, -0.37 | 0.96 (stage 1 0.62), 0.46, -0.35 |
| 10. Wells 2 to 6 precharged from vdd | 1.10 (stages 2 to 6 0.86), 0.04, -0.08 | not run | not run | not run |
| 11. 10 with no xv1 and 4 um nMOS | 1.10 (stages 2 to 6 0.87), 0.04, -0.11 | 1.15 (stages 2 to 6 0.77), 0.00, -0.16 | 1.20 (stages 2 to 6 1.04), 0.05, -0.13 | 1.05 (stages 2 to 6 0.99), 0.12, -0.04 |
| 12. 11 with the stage 1 capacitors of 9 | 0.83 (stage 1 0.64), 0.17, -0.10 | 0.75 (stage 1 0.63), 0.06, -0.22 | 0.91 (stage 1 0.67), 0.20, -0.11 | 0.93 (stage 1 0.64), 0.23, -0.02 |
| 13. 12 with no clamps and 4 um well switches | 0.61 (stages 2 to 6 0.54), 0.03, -0.31 | 0.62, 0.06, -0.54 | 0.65 (stages 2 to 6 0.60), 0.12, -0.35 | 0.80 (stage 1 0.60), 0.67, -0.02 |
| 14. 13 with a soft start and 2 pF from v1 to vss | 0.51, 0.02, -0.08 | 0.55, 0.04, -0.17 | 0.53, 0.01, -0.04 | 0.47, 0.01, -0.03 |

At ss_hot, the same run read 0.96, 0.07 and -0.18 for the unchanged pump, 0.57, 0.04 and -0.41
for attempt 13 and 0.49, 0.02 and -0.08 for attempt 14.

- Attempts 2 to 4 test the clamps. Without xv1, stage 1 no longer stays forward-biased (13 ns
  above 0.5 V against 760 ns), but the first-edge peak stays, and the stage 2 p-well rises
  further above well2. The series pair (two 4 um pMOS from the stage input to the well, gated by
  flyka and flykb) never conducts, because a flying node can't sit |Vtp| below the stage input,
  and it read the same as no clamp at all.
- Attempt 5 takes well_forward below 0.3 V at every corner, but the first-edge peak stays, and
  the chain swings below ground during start-up (v4 at -0.68 V and fly5b at -0.81 V at tt).
- Attempt 6 lowers the n+ side (0.44 to 0.67 V worst, against 0.72 to 0.86 V) and well_forward.
  On the pump bench at tt it delivers 5.401 uA into 8.0 V against 5.428 uA, 0.5% less.
- Attempt 7 shows that a slower edge does not remove the first-edge peak, as the threshold
  argument predicts. A series resistor cost pump current in an earlier trial (see the note
  "Flying-node junctions forward-biased at every phase edge"), and it was not pursued.
- Attempts 8 and 9 use ideal capacitors of 0.5 pF (every stage) and 1 pF (stage 1) from the
  well to each phase, with the bulk capacitors to vss removed. On the first edge only phi1 moves,
  so equal capacitors to both phases lift the well by at most half the step, while the flying
  node follows nearly all of it. Stage 1 stays at 0.61 to 0.65 V at every corner run, which is
  that bound. At the crossing edges of steady state the two kicks cancel. Unequal capacitors
  would lift the well further on the first edge but kick it down at every other edge of steady
  state.
- Attempt 10 adds an nMOS of 2 um in each of stages 2 to 6 with drain and gate on vdd, source on
  the well and body on the substrate. It holds the well near vdd - Vtn while the pump is empty
  and turns off once the well passes vdd. At tt it lowers the first-edge peak of those stages to
  0.58 to 0.59 V and removes the stage 2 p-well fault. A pMOS from vdd with its gate on the well
  does the same, but its own p+ source then sits 1.8 V above the empty well. The stress
  post-processing finds the nMOS followers within their ratings (the highest reading stays a
  stage 6 MIM, 78.7% at ff_hot in attempt 13), but they need vdd and the substrate beside each
  stage of the drawn array.
- Attempt 13 is the closest. On the full regulation bench it read, at tt, 0.770 V, 0.116 V and
  -0.642 V, with start-up at 20.5 us and idd at 7.68 uA (21.3 us and 7.00 uA unchanged). At
  ff_hot it read 0.801 V, 0.664 V and -0.698 V, with start-up at 15.0 us and idd at 9.73 uA
  (1.017 V, 0.120 V, -0.332 V, 16.8 us and 9.01 uA unchanged). The settled run alone read
  0.43 V at tt and 0.42 V at ff_hot. Three faults remain. Stage 1 stays at the 0.6 V bound,
  and at ff_hot the first edge still takes stages 3 to 6 to 0.70 V. At ff_hot stage 1 pumps v1
  to 2.28 V by 1.49 us, above both stage 2 flying nodes (2.02 and 1.78 V), so neither
  cross-coupled nMOS can conduct, and the stage 2 p-well sits 0.66 V above well2. Keeping xv2
  there gave 0.33 V on the p-well and 0.86 V on the p+ side. At disable phi2 fell to -0.64 V at
  tt (-0.28 V unchanged), which we put down to the stage 1 capacitors, the only new coupling
  from well1 into the phases. On the discharge bench at tt, attempt 12 took phi1 to -0.70 V
  (-0.30 V unchanged).
- Attempt 13 with 1 kOhm or 3 kOhm in series with stage 1's phase connections took stage 1 to
  0.56 V and 0.52 V at tt (0.47 V at ff_hot), but lowest_node_v fell to -0.42 V and -0.48 V at
  tt, and at ff_hot stages 2 to 6 rose to 0.94 V.
- Attempt 14 stands for a clock generator change that this note did not make. The soft start is
  a resistor of 3 kOhm in series with each phase input of the pump for the first 4 us of the run
  and 1 ohm after it, so that every edge before 4 us rises slowly. The soft start alone on attempt
  13 read 0.50, 0.02 and -0.27 at tt, but at ss_cold v1 sagged to -0.34 V at 5.8 us (stage 1
  can't keep up with stage 2) and at ff_hot stage 2 stalled as in attempt 13 (0.71, 0.65,
  -0.03). The 2 pF on v1 slows v1 enough to remove both. In the 6 us run what is left is stage 1
  at the first edge, 0.01 to 0.05 V over the row at tt, ss_cold and ff_cold. At ss_cold, 2 pF
  kick capacitors gave 0.52 V, a 5 kOhm soft start 0.53 V and stage 1 well switches of 16 um
  0.53 V.
- Attempt 14 on the full regulation bench:

  | Corner | junction_forward_v | well_forward_v | lowest_node_v | startup_us | idd_ua |
  |---|---|---|---|---|---|
  | tt | 0.758 | 0.061 | -0.598 | 21.0 | 7.68 |
  | ss_cold | 0.682 | 0.044 | -0.483 | 35.8 | 6.90 |
  | ff_hot | 0.711 | 0.354 | -0.662 | 15.3 | 9.73 |

  Start-up from enable is clean apart from stage 1 at the first edge (0.51 V at tt, 0.55 V at
  ss_cold). The worst figures all come at the disable. The stage 1 capacitors pull the parked
  phases to -0.48 to -0.66 V, and stage 1's n+ nodes fall 0.68 to 0.76 V below vdd (0.81 V
  at tt unchanged), with well1 0.35 V below vdd at ff_hot. Between the first trip and the
  disable at ff_hot, stage 1 read 0.53 V on its p+ side.

On the discharge bench at tt the unchanged pump read 1.041 V, 0.056 V and -0.303 V (phi1), the
pump nMOS of 4 um 1.059 V, 0.061 V and -0.332 V, and attempt 11 1.007 V, 0.066 V and -0.334 V.

## What stays open

No attempt meets the rows, so the pump is unchanged and the rows junction_forward, well_forward,
lowest_node and their discharge-bench counterparts stay open. Attempt 14 holds every measure that
helped and still misses, in two places:

- stage 1 at the first edge, 0.51 to 0.55 V with the soft start, because sizing inside the pump
  can't take it below about 0.6 V
- the disable, where the stage 1 capacitors pull the parked phases below ground (the runs of
  this note were made before the clockgen's switches that hold both phase lines at vss while en
  is low, and attempt 14 was not run again with them)

Attempt 14 also needs parts that the drawn array does not have: a soft start of the phases after
enable in the clock generator, a vdd line and a substrate nMOS beside each of stages 2 to 6,
stage 1 capacitors to both phases, 2 pF on v1, and 4 um pump nMOS and well switches in place of
the input clamps. Without the soft start, which only acts in the first microseconds, it delivers
on the pump bench into 8.0 V 5.359 uA at tt, 3.750 uA at ss_cold and 6.198 uA at ff_hot, 1.1 to
1.6% below the unchanged pump (5.428, 3.813 and 6.264 uA).

The extracted pump, ff_cold and ss_hot on the full regulation bench, and the discharge bench at
corners other than tt were not run.
