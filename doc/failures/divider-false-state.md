# Divider string fell into a false state

The first whole-circuit run at tt reached 7.0 V in 1.8 us and then sat at 18 V, and vout
stayed at 8.8 V 20 us after disable. A rerun of the same deck, and the run at 2.0 V, were
normal.

## Cause

The interior nodes of the divider string stood near -5 MV. The body of the kit's
res_xhigh_po model has a resistance of the form a - b sqrt(1 + (cV)^2), which crosses zero
and turns negative above about 360 V across a 34.5 um unit. A Newton step on a sub-ns phase
edge threw the string past that point, and a string of negative resistors holds itself there.
The state is a property of the model, not of the circuit, and whether a run meets it depends
on the exact step sequence.

## Fix

The regulation bench stops a run as soon as the string midpoint (t21) leaves -1 to 9 V, and
starts again with another print step (20, 13, then 9 ns). Figures and the stress waveforms
come only from a run that finished with the string in range, and the bench fails if none
does. The other benches hold vout with a source or ramp it slowly and have not shown the
state.
