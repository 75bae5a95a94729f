# Stage 6 input clamp over its gate rating at disable

The regulation bench read stress_pct of 105 to 107% at 2.0 V (tt and ff_hot), set by the
stage 6 input clamp xv6, 5.78 V gate to source against 5.5 V.

## Cause

The input clamps were added so that no stage well falls below its p-well. xv6 has its gate on
vout and its source on v5 or on well6. The discharge block then pulled vout to ground in about
0.15 us with a strong switch, while v5 drained through a switch about 80 times weaker, so v5 was
still near 6 V with vout at 0 V. The earlier ordering (vout first, by far) was chosen to keep
the stage 6 switches from seeing vout across their gates, and the clamp turned the same ordering
into a gate fault the other way round.

## Fix

The discharge block now lets every node fall at about the same rate. The node switches are one
unit each (1 um at L = 0.5 um), and vout, with about three times a pump node's capacitance, gets
three units. The same L keeps the ratio at every corner. Each stage then keeps roughly its running
step in the right direction while it empties. At 2.0 V the highest reading became a stage 6 MIM at
4.2 V (84%), with xv6 well inside its rating.
