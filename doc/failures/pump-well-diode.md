# Pump latched below ground at start-up

The first pump netlist carried the kit's p-well to deep n-well diode (pw2dn) in every stage, from the stage input to its well. At the typical corner the inner nodes fell to between -5 and -7 V within a few microseconds and vout settled near -0.4 V instead of rising.

The diode was the cause, not the circuit. In ngspice the kit's diode subcircuits with series resistance pull their anode toward ground. A pw2dn of 135 um2 with its anode fed from 2 V through 10 MOhm sits at 6.5 mV, which is a leak of about 33 kOhm to ground. The same diode with its series resistance set to zero behaves. Every diode in the kit's combined models has a series resistance, so the fault is general. It is harmless where the anode is vss.

We removed the p-well diodes from the pump, which then starts normally (22.6 us to 7.0 V at tt). The deep n-well to substrate diodes stay, because their anode is vss. A second fault showed up in the same work: the kit's sidewall term stalls ngspice (timestep too small) as soon as the junction forward biases, so the diodes take their perimeter as extra area and perim=0.
