# Comparator decided against a 40 mV input

The first trip bench tripped at 7.24 V with a nominal trip of 7.47 V. The StrongARM set the
latch with the tap 40 mV below vref.

## Cause

The decision is numerical, not electrical. With a 20 ns print step, trapezoidal integration
took a 1.5 ns step across the strobe edge, and its error at the two latch nodes was larger
than the imbalance from a 40 mV input. The same deck with 1 ns steps decided correctly, and
the waveforms showed nothing wrong with the circuit.

## Fix

Every deck that contains the comparator sets `.option method=gear`. Gear gives the correct
decision at 20 ns print steps for about the same run time as trapezoidal.
