# Buffer operating point needs stepping

With a stronger start-up sense (four units, or a short device) or a stacked pull-down on the
start node, the operating point of the closed buffer never converged by plain Newton
iteration at ss_cold and ff_cold. ngspice fell back to gmin and then source stepping, and a
mismatch seed of the buffer bench took up to 5 s of CPU against its 3 s budget.

## Cause

Both changes pin the start node at vdd, and the Newton iterates then swing the start-up loop
between its two states. Started from the exact node voltages the solve took five iterations,
but with drive_p only 0.15 V high at ss_cold it failed again.

## Fix

The start-up is back to a two-unit sense against a single weak pull-down, which keeps start
20 to 135 mV below vdd. The buffer bench solves the operating point once, inside the AC run,
and reads the DC error from the input pair's operating data kept by keepopinfo. Some seeds
still need gmin or source stepping, and the slowest seed now takes 1.7 s.
