# Latches changed state in one step of the whole-circuit run

The regulation bench ran the whole macro at a 20 ns maximum step. Its waveforms held latch
events that nothing drove:

- ff_hot, 25.9728 to 25.9734 us: the StrongARM was resolved (xtap 0.000 V, xref 2.000 V,
  strobe steady at 2.0 V) and flipped within one 0.65 ns step to xtap 1.49 V and xref 0.35 V.
  The only device that can pull xref down had its gate at 0 V. The SR latch followed and the
  pump got an edge. The same happened at 40.9735 and 48.9735 us.
- ff_hot, 13.2789 and 45.7790 us: the toggle flip-flop changed phase twice in one window. The
  master latch jumped from 0 to 1.57 V in one 1 ns step with both of its pass gates off, so
  two pump edges went out. The second at 45.779 us set the run's highest output, 7.662 V.
- ss_cold: 14 changes of phase with no window open, the first at 2.0258 us. Master and slave
  jumped together in one 2.9 ns step about 4 ns before the window opened.

tt showed none of these. With the clock generator's later delay line of small poly-RC stages,
the same 20 ns step gave 87 toggle flips and 62 StrongARM flips at tt, and the output reached
8.03 V.

## Cause

The events are numerical. Each fell at the instant a timer ramp crossed its reader, which forces
a hard Newton solve elsewhere in the circuit, and each took one step that was long against the
few femtofarads of the latch nodes. Those nodes swing about 10 fC, the default charge tolerance
of the truncation error control, so the control never saw them move. We restarted the circuit
from its node voltages 3 to 10 ns before three of the events (a scratch deck with every node set
by .ic from the run's waveforms, the clock held at its level, 5 ps maximum step):

| Event | Fine-step rerun |
|---|---|
| StrongARM flip, ff_hot, 25.9734 us | the latch held xtap 0 V and xref 2.0 V until strobe fell at 25.9775 us |
| double toggle, ff_hot, 45.7790 us | one toggle only; at the window close toggle and toggle_bar overlap near mid-supply for about 0.5 ns, the slave is disturbed to 2.14 V, and phase holds |
| toggle with no window, ss_cold, 2.0258 us | phase changed once, at 2.032 us, inside the window that opened at 2.0295 us |

The overlap at the window close is a small real margin of the toggle flip-flop, not a race that
completes.

## Fix

- A 53 fF MIM on the toggle flip-flop's master and slave nodes, which removed its flips at the
  20 ns step.
- The regulation bench, the discharge bench's re-enable run and the model's start-up run keep
  every step at 2 ns or below and set chgtol to 1 fC. With the later clock generator at tt and
  2.0 V, steps of 2 ns alone left six StrongARM flips, chgtol alone (at 5 or 20 ns) left 13 and
  15, and the two together left none. A global 1 ns step and breakpoints every 0.5 ns across
  the strobe's end gave the same figures, at 6% and 21% more time points.
- Every run of these benches passes a decision check (tools/decisions.tcl) that voids it on any
  change of phase with no window open, two in one window, a resolved StrongARM that changes
  state while strobe is steady, an SR latch that changes state with no strobe, or a latch that
  disagrees with the decision. A run with any of them reports no figure.
