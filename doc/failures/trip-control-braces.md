# Trip threshold lost inside the control block

The first trip measure found nothing. A `meas ... when v(trip)={vccd/2}` inside `.control`
is not evaluated as a parameter expression on the first pass, so the measure fails.

## Fix

Thresholds in control blocks are taken from a saved supply vector
(`let half = v(vccd)[0]/2`) and passed as `$&half`.
