# Deep n-well diodes had no partner in the layout

The first LVS of the drawn pump array failed on the six deep n-well diodes of the schematic
(xdnw1 to xdnw6, the kit's ps2dn): none in the layout, six in the schematic, and every stage's
well net left unmatched.

## Cause

Magic's sky130A extraction makes no device for a well junction. It gives the deep n-well to
substrate junction and the p-well to deep n-well junction as plain capacitors, so a kit diode
in the schematic can never find a partner in the extracted netlist.

## Fix

The diodes left the schematic, and its header says how the junctions appear instead. The
extracted netlist carries about 40 fF from each stage's well to vss and 8 fF from each stage
input (the p-well) to its well, while a run on the schematic has neither. No junction can
conduct in either netlist, and the stress measurement no longer reads the deep n-well junction
against its 10.5 V rating. The last reading with the diodes in place was 8.19 V reverse, in
the whole-circuit run at 2.0 V of the recorded runs.
