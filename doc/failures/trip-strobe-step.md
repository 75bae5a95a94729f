# Trip bench decided against the tap

With vref moved to 1.25 V at tt, the trip bench read trip_v = 7.369 V, where the divider ratio
puts the trip near 7.77 V. The StrongARM had set the latch at 2.2 us with the tap 66 mV below
vref. Its 40 mismatch seeds at tt held seven slow-ramp readings of 7.369 V and two fast-ramp
readings of 6.355 V, all from the same kind of false decision.

## Cause

The decisions were numerical. Gear at a 20 ns print step took a 2 ns step straight across the
strobe edge at the comparator, and a step that long lands the latch in either stable state.
A second, smaller effect showed at ss_cold. There Vtn + |Vtp| exceeds vdd, so a latch left
near balance sits with both outputs near 0.85 V and diverges with a time constant near 3 ns,
well after the edge. Steps that grew to 3 and 6 ns in that phase decided inputs within about 0.5 mV of
the threshold at random (seed 2 at ss_cold flipped back and forth between +0.1 and +0.7 mV
of reference offset).

## Fix

The trip bench's strobe source is a repeating PWL with corners every 0.5 ns from 202.5 to
209 ns of each period and every 2 ns from there to 229 ns. Each corner is a breakpoint, so
the step stays near 0.25 ns while the latch regenerates and under 1 ns while a balanced latch
diverges. With the tran step and the corner spacing divided by ten, trip_v and trip_fast_v
moved by at most 0.17 mV, nominal and over 26 seeds at tt and ss_cold. Each run stops once
trip has risen, which pays for the extra steps. The circuit is unchanged.
