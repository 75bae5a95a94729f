# Non-overlapping overlap run

The first non-overlapping run of the overlap bench was an overlapping one, so the two runs
compared two overlaps and the gain read nonsense.

## Cause

The edge times were set with a conditional parameter of the form `{c ? -y : z}`. ngspice
evaluated the negated branch as +y without a warning, which moved the edges the wrong way.

## Fix

The deck computes the edge times with plain arithmetic and no conditional. It also prints
where the phases cross at the pump's own lines, 0.50 of vdd for the crossing run and 0.09 to
0.11 for the non-overlapping one, so a swapped sign shows in the log.
