# Pump bench above its settled current

The pump bench read 5.4926 uA into 8.0 V at tt on the schematic, 1.4% above a run with ten
times the settling and averaging (5.4146 uA). At ss_hot it read 0.9% high.

## Cause

The bench starts every pump node at an estimated settled level and averaged from 1 us. The
nodes settle from that guess with a time constant near 2 us, which the overlap bench's longer
runs showed, so half a time constant of the start-up error was still in the average.

## Fix

The 8.0 V average now runs from 3 to 5 us. The bench agrees with the tenfold run within 0.6%
at tt and ss_hot, on the schematic and on the extracted pump ("Recorded runs", Settled pump
current). A run took 32 to 44 s in the next CI run, against 27 to 29 s before, on a machine that ran
every bench about 20% slower that time.
