alcove-lift crossing gain: pump current into 8.0 V with crossing and with non-overlapping bench clocks

.include spice/wires.spice
.include spice/divider.spice
.include spice/discharge.spice

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}

* ENABLE
* en only keeps the discharge switches off.
ven en_src 0 {vccd}
ren en_src en 1k

* BENCH CLOCKS
* Each phase is a ramp source behind the clockgen's own output path, with values taken from the
* schematic clockgen at tt driving the extracted pump held at 8.0 V (pump bench, a probe source in
* series with each res_high_po, 0.05 ns steps).
* - The driver node (drive1, drive2) moves 10 to 90% in 0.52 ns rising and 0.47 ns falling, so
*   both ramps take 0.6 ns from rail to rail here. Crossing and non-overlapping clocks must
*   share their edges, hence one value for both.
* - Once its own edge was over, the driver read 116 ohm (pMOS) and 102 ohm (nMOS) while it
*   carried 0.2 to 1.3 mA into the pump, and 110 ohm stands for both. The series res_high_po
*   (w 8, l 9.6, 439 ohm at tt) is the kit's device, so it follows the resistor corner as the
*   clockgen's does.
* The same runs gave driver edges of 0.63 to 0.78 ns at ss_cold and 0.44 to 0.45 ns at ff_hot,
* and 109 to 159 ohm and 100 to 101 ohm. The tt values serve every corner, because a plain deck
* cannot follow the process or temperature.
* offset is the overlap in ns between the mid-supply points of one phase rising and the other
* falling (negative for a gap). Each edge moves by half of it, so both phases stay high for
* 250 ns + offset. nonoverlap moves the edges one whole edge apart instead, so that each rising
* ramp starts exactly where the falling one ends.
.param edge=0.6n
.param offset=0
.param nonoverlap=0
* Plain arithmetic selects the lead, because ngspice reads "c ? -x : y" as +x.
.param lead={offset*1n - nonoverlap*(offset*1n + edge)}
.param first=20n
vphi1 phi1_src 0 pulse(0 {vdd} {first - lead/2 - edge/2} {edge} {edge} {250n + lead - edge} 500n)
vphi2 phi2_src 0 pulse({vdd} 0 {first + lead/2 - edge/2} {edge} {edge} {250n - lead - edge} 500n)
rdrive1 phi1_src drive1 110
rdrive2 phi2_src drive2 110
xr1 drive1 phi1 0 sky130_fd_pr__res_high_po w=8 l=9.6
xr2 drive2 phi2 0 sky130_fd_pr__res_high_po w=8 l=9.6
* The clockgen's wire estimate stays on the phases as in the pump bench. Its other ports are grounded.
xwires_clockgen 0 0 0 0 phi1 phi2 vdd 0 wires_clockgen

* PUMP AND ITS LOADS
xpump phi1 phi2 vout v1 v2 v3 v4 v5 vdd 0 pump
xdivider vout tap 0 divider
xwires_divider vout tap 0 wires_divider
xdischarge en vout v1 v2 v3 v4 v5 vdd 0 discharge
xwires_discharge en vout v1 v2 v3 v4 v5 vdd 0 wires_discharge

* OUTPUT HOLD
* The divider hangs on vout, so the current into vhold is what the pump delivers beyond it.
vhold vout 0 8.0

* INITIAL STATE
* Settled levels as in the pump bench, with phi1 low and phi2 high at time zero.
.param step={(8.0 - vdd)/6}
.param n1={vdd + step} n2={vdd + 2*step} n3={vdd + 3*step} n4={vdd + 4*step} n5={vdd + 5*step}
.param top1={max(n1, vdd + 1.1)} top2={max(n2, n1 + 1.1)} top3={max(n3, n2 + 1.1)}
.param top4={max(n4, n3 + 1.1)} top5={max(n5, n4 + 1.1)} top6={max(8.0, n5 + 1.1)}
.ic v(v1)={n1} v(v2)={n2} v(v3)={n3} v(v4)={n4} v(v5)={n5}
.ic v(xpump.fly1a)={vdd} v(xpump.fly1b)={top1} v(xpump.well1)={top1} v(xpump.well_mid1)={top1/2}
.ic v(xpump.fly2a)={top2} v(xpump.fly2b)={n1} v(xpump.well2)={top2} v(xpump.well_mid2)={top2/2}
.ic v(xpump.fly3a)={n2} v(xpump.fly3b)={top3} v(xpump.well3)={top3} v(xpump.well_mid3)={top3/2}
.ic v(xpump.fly4a)={top4} v(xpump.fly4b)={n3} v(xpump.well4)={top4} v(xpump.well_mid4)={top4/2}
.ic v(xpump.fly5a)={n4} v(xpump.fly5b)={top5} v(xpump.well5)={top5} v(xpump.well_mid5)={top5/2}
.ic v(xpump.fly6a)={top6} v(xpump.fly6b)={n5} v(xpump.well6)={top6} v(xpump.well_mid6)={top6/2}
.ic v(xpump.mid3a)={n2/2} v(xpump.mid3b)={(vdd + top3)/2}
.ic v(xpump.mid4a)={(vdd + top4)/2} v(xpump.mid4b)={n3/2}
.ic v(xpump.mid5a)={n4/2} v(xpump.mid5b)={(vdd + top5)/2}
.ic v(xpump.mid6a)={(vdd + top6)/2} v(xpump.mid6b)={n5/2}

.control
set num_threads=1
save i(vhold) v(phi1) v(phi2) v(vdd)

* Each run settles 8 us from the set levels and then averages 8 clock periods, because the pump's
* nodes settle with a time constant near 2 us and move the current by about 3% meanwhile. The
* crossing is read at the pump's own phase lines, phi1 rising through phi2 falling.

* CROSSING CLOCKS
tran 1n 12.01u
meas tran i_crossing avg i(vhold) from=8.01u to=12.01u > /dev/null
let split = v(phi1) - v(phi2)
meas tran v_crossing find v(phi1) when split=0 rise=1 td=8.01u > /dev/null
let crossing_ua = i_crossing*1e6
let crossing_frac = v_crossing/v(vdd)[0]
set iout_crossing_ua = "$&crossing_ua"
set crossing_frac = "$&crossing_frac"

* NON-OVERLAPPING CLOCKS
alterparam nonoverlap=1
reset
tran 1n 12.01u
meas tran i_nonoverlap avg i(vhold) from=8.01u to=12.01u > /dev/null
let split = v(phi1) - v(phi2)
meas tran v_nonoverlap find v(phi1) when split=0 rise=1 td=8.01u > /dev/null
let nonoverlap_ua = i_nonoverlap*1e6
let nonoverlap_frac = v_nonoverlap/v(vdd)[0]
* The first run's vectors are gone after reset, so its current comes back from the string.
let gain = 100*($iout_crossing_ua - nonoverlap_ua)/nonoverlap_ua

echo "iout_crossing_ua = $iout_crossing_ua"
echo "iout_nonoverlap_ua = $&nonoverlap_ua"
echo "gain_pct = $&gain"
echo "crossing_frac = $crossing_frac"
echo "nonoverlap_frac = $&nonoverlap_frac"
.endc
.end
