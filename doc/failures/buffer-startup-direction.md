# Buffer bias start-up stuck at ss_cold

The first start-up device of the constant-gm bias was an nMOS from pbias to nbias, switched
on while the bias was idle. At ss_cold the bias never left the start-up state. nbias sat at
0.62 V, the bias resistor carried almost no current and the pin error was 5 mV.

## Cause

Vtn + |Vtp| is about 2.1 V at ss_cold, above the 1.6 V supply, so in the running state pbias
lies below nbias. The injector then conducts from nbias back into pbias and holds the two
together, and the sense that should switch it off never sees nbias rise.

## Fix

The kick is now a pMOS from vdd into nbias. Its gate is pulled up by a two-unit pMOS copy of
the bias once the bias runs, against a weak pull-down. nbias reaches 90% of its final value
within 0.12 us of test entry at every corner.
