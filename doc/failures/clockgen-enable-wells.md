# Stage 2 p-well above its deep n-well after enable

The clockgen now parks phi1 and phi2 both low while en is low, so that no flying node is pushed
below ground at enable. On the regulation bench the pump nodes then stay within 0.02 V of ground
or above (v1 to v5 fell to -0.72 V for 3.6 us at tt before). The row well_forward, however,
reads 0.41 V at tt, 0.53 V at ss_cold and 0.54 V at ff_cold against its 0.3 V, always in stage 2
and within 0.5 us of enable, above 0.3 V for 180 to 260 ns in all. It read 0.006 V at tt with
phi2 parked high. ss_hot and ff_hot read 0.12 V.

## Cause

The discharge block leaves v1 to v5 and the stage wells empty, while the stage 1 flying nodes
stay at vdd. The first edge after enable raises phi1 alone, and stage 1 pushes v1, the p-well of
stage 2, up by about 1 V within 20 ns. well2 starts at 0 V and can only be charged by the stage
2 well switches and input clamp. At ss_cold both see less than |Vtp| after the first edge (about
0.8 V between the flying nodes and 0.6 V from v1 to v2), so well2 stays about 0.47 V below v1
until the next edge. With phi2 parked high the same edge pulled v1 below ground instead.

## What was tried

- Input clamps of 8 um (two 4 um devices) in place of 2 um, and harder phase drivers (440 ohm
  and a 128 um pMOS instead of 750 ohm and 96 um), kept. The harder first edge charges well2
  further before its switches turn off. Together they took tt from 0.62 V to 0.41 V.
- Well switches of 12 um in stage 2, reverted. The row read 0.26 V at ss_cold, but during
  start-up v2 sat near -0.7 V for 9 us at tt, and start-up took 27.0 us instead of 21.0 us.
  On the schematic pump, 2 um input clamps with the same switches still let v2 reach -0.71 V.
- A strong phi1 edge for the first edge only (the series resistor bypassed until the start
  latch sets, on the schematic pump at ss_cold), dropped: 0.37 V against 0.35 V without it.

The row stays open in signoff/pending. A pull-up from vdd to well2, gated by v1, would hold
well2 at vdd while the pump is empty and turn off once v1 passes vdd - |Vtp|; it needs a vdd
route into stage 2 of the drawn array.
