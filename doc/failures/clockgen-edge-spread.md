# Phase edges and crossing moved with the pMOS strength

The first drivers were plain inverters (pMOS 190 um, nMOS 60 um) straight onto the 12 pF
phase lines. Edges were 2.1 to 2.5 ns at ff and the pMOS edge 7.6 ns at ss_cold, so the
spread (3.2x) could not fit 3 to 8 ns. The crossing fell to 0.41 of vdd at ss_cold and 0.42
at tt with 1.6 V and -40 C.

## Cause

The thick-oxide pMOS to nMOS drive ratio moves from 2.6 (ff_hot) to 4.6 (ss_cold). A
crossing between a pMOS-driven edge and an nMOS-driven edge follows that ratio, and an edge
set by a MOS alone follows the drive current.

## Fix

Each driver feeds its phase through a res_high_po resistor of about 180 ohm (16 um wide),
and the drivers grew to 480 um and 160 um, so the resistor sets most of the edge and both
edges of a crossing share the same time constant. Into a linear 12 pF load the edges are
now 3.1 to 6.4 ns and the crossing sits between 0.47 and 0.51 of vdd at every corner.
Into the pump itself the edges behave differently, which the note on the pump's phase
steps describes.
