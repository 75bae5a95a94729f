* alcove_lift estimated wire loads, one subcircuit per block on its ports
* Plain capacitors here are wiring estimates (about 0.2 fF/um for met1 to met3 over field)
* and stand until extraction gives the drawn values.

.subckt wires_clockgen clk en pump_on strobe phi1 phi2 vdd vss
c_clk clk vss 20f
c_en en vss 30f
c_pump_on pump_on vss 10f
c_strobe strobe vss 30f
* Phase lines from the drivers to the array's phi ports only, about 100 um side by side on met2,
* 4 um wide (0.14 fF/um to substrate, 0.06 fF/um to each other). The lines along the six stages
* belong to the drawn array and come with its extraction.
c_phi1 phi1 vss 15f
c_phi2 phi2 vss 15f
c_phi12 phi1 phi2 6f
.ends

.subckt wires_divider vout tap vss
c_tap tap vss 10f
.ends

.subckt wires_comparator strobe en tap vref pump_on trip vdd vccd vss
c_vref vref vss 10f
c_trip trip vss 20f
.ends

.subckt wires_discharge en vout v1 v2 v3 v4 v5 vdd vss
c_en en vss 10f
.ends

.subckt wires_buffer test in out vdd vss
c_test test vss 20f
c_out out vss 30f
.ends
