* alcove_lift: top level, six blocks with their estimated wire loads
.subckt alcove_lift clk en test vref vout atest trip vdd vccd vss

* PUMP PATH
xclockgen clk en pump_on strobe phi1 phi2 vdd vss clockgen
xwires_clockgen clk en pump_on strobe phi1 phi2 vdd vss wires_clockgen
xpump phi1 phi2 vout v1 v2 v3 v4 v5 vdd vss pump

* REGULATION
xdivider vout tap vss divider
xwires_divider vout tap vss wires_divider
xcomparator strobe en tap vref pump_on trip vdd vccd vss comparator
xwires_comparator strobe en tap vref pump_on trip vdd vccd vss wires_comparator

* DISCHARGE AND TEST
xdischarge en vout v1 v2 v3 v4 v5 vdd vss discharge
xwires_discharge en vout v1 v2 v3 v4 v5 vdd vss wires_discharge
xbuffer test tap atest vdd vss buffer
xwires_buffer test tap atest vdd vss wires_buffer
.ends
