# Ripple figures from a pump that had not settled

The regulation bench took vout_min_v, vout_max_v and vout_avg_v from its first trip to the
disable at 55 us. The pump had not settled in that window. At tt the output step per pump edge
grew from 0.056 V at 27 us to 0.100 V at 54.5 us while v1 climbed from 1.47 to 2.36 V, and at
ff_hot it grew from 0.068 to 0.128 V. The ripple band was therefore read narrower than it is.

## Cause

At the first trip the charge-limited start-up leaves the early stages low and the later ones
high. In regulation the pump only runs one edge every few microseconds, so the stages share the
lift out over tens of edges. From the earlier run the approach of v1 has a time constant near
18 us at tt, so the bench would need several times 55 us to settle.

## Fix

The bench now makes two runs. The cold run starts the empty pump at enable, disables it 4 us
after the first trip and gives start-up, the first trip's overshoot and the discharge. The
settled run starts every pump node at the even share of the lift (v(k) = vdd + k (7.45 V - vdd)
/ 6, each high flying node one step above the low one) with vout just under the trip point, and
regulates for 22 us. vout_avg_v and idd_ua come from whole cycles of the settled run,
vout_min_v and vout_max_v from both runs. The bench measures the step of vout across every pump
edge of the settled run and prints settle_change_pct, the change of the mean step between the
earlier and the later half of its edges, which a project row holds to 5%.

On the earlier design at tt a 40 us settled run drifted from 0.134 to 0.129 V a step (2.5% over
the whole run), where the cold run's regulated window had read 0.056 to 0.100 V.
