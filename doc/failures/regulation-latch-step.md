# Latches flipped at the regulation bench's 20 ns step

With the clockgen's delay line of small poly-RC stages, the regulation bench at tt showed the
toggle flip-flop changing phase 87 times with toggle low, and the comparator's StrongARM changing
state 62 times while the strobe was high and decided. The extra pump edges and false trips moved
the regulated output up to 8.03 V.

## Cause

The flips are numerical. Each one fell inside a single step of 2 to 8 ns, at the moment a
delay-line reader began to switch, with nothing driving the latch. The one-shot timers before
carried 0.3 to 0.5 pF of MOS capacitance on their ramps, whose charge held the step near 1 to 3 ns
through the strobe. The new ramps carry 27 to 43 fF, which the truncation error check does not
see, so the step grew to 8 ns. In 30 us runs at tt the flips fell from 19 at a 20 ns step limit
to 9 at 5 ns and none at 2 ns, while chgtol = 1e-15 left 12. At ff_cold a 2 ns limit still left
a StrongARM flip during start-up that read as the first trip, and 1 ns and 0.5 ns gave no flip
and the same figures.

## Fix

- A 53 fF MIM on the flip-flop's master and slave nodes. It costs charge only when the phases
  move, and it removed the flip-flop's flips at the 20 ns step.
- The regulation bench and the model's start-up deck keep every step at 1 ns or below, as the
  trip bench already does across its strobes. No latch moved in the regulation runs at the five
  corners after that. A whole regulation run at ff_cold took 309 s with three runs sharing the
  machine, against 193 s for the earlier clockgen at the 20 ns limit.
