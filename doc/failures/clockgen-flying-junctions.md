# Flying-node junctions forward-biased at every phase edge

With the keeper drivers, the pump bench at 8.0 V on the extracted pump showed every flying node
swinging past its clamp at each phase edge. The n+ flying nodes fell below their p-well (the
stage input) by up to 0.59 V at tt, 0.40 V at ss_cold, 0.41 V at ss_hot, 0.76 V at ff_cold and
0.73 V at ff_hot, and the p+ flying nodes rose above their n-well by similar amounts. On silicon an
n+ flying node, its p-well and the deep n-well form a vertical npn that the models leave out.

## Cause

Each phase moves in two parts. While the flying nodes float, the line carries almost no charge
and steps through most of the swing in about 0.5 ns. Once a node reaches its clamp, the line
carries the whole flying capacitance, and whatever current the driver then delivers passes
through the 2 um nMOS (or the pMOS on the rising side) of every stage, which drops several
hundred millivolts. The 180 ohm series resistors and the keepers let that current reach several
milliamps. A slower linear edge does not help much, because the current into the clamped pump
is the flying capacitance times the slope: the overlap bench's ramp clocks at ff_hot gave 0.62 V
at 0.5 ns edges, 0.55 V at 5 ns and 0.49 V at 10 ns.

## Fix

The keepers are gone and each driver feeds its phase through about 440 ohm of res_high_po, which
sets the current once the nodes clamp. The line resistance also slows the charge transfer where
the pump is slowest, and at ss_cold a 1.2 kOhm trial cost 5% of the pump current. The pump
pMOS switches went from 4 to 5 um, which more than recovers that at ss_cold, and the resistor
was sized against the current at ss_hot and the junctions at ff_hot. On the pump bench at 8.0 V
the n+ flying nodes now fall at most 0.34 V below their p-well at tt, 0.24 V at ss_cold, 0.25 V at
ss_hot, 0.42 V at ff_cold and 0.44 V at ff_hot, the p+ nodes rise at most 0.42 V above their
well, and the pump current stays within 0.4% of the earlier figures at every corner (2.1% above
at ss_cold). The phases now take 5 to 9.4 ns from 10 to 90% into the pump.

The bench's 2.5 V run, a pump far from regulation, still shows 0.62 to 0.82 V on the n+ flying
nodes and 0.92 to 1.16 V on the p+ nodes, which the edges do not set: there the stage 1 well is
held at vdd by its input clamp while its flying nodes swing above it, and the pump's switches
have too little gate drive to keep the flying nodes near their clamps.
