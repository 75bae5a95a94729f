alcove-lift pump current: clockgen, pump and divider with vout held at 8.0 V, then at 2.5 V

.include spice/wires.spice
.include spice/clockgen.spice
.include spice/divider.spice
.include spice/discharge.spice
.include spice/comparator.spice

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}

* CLOCK AND ENABLE
vclk clk_src 0 pulse(0 {vccd} 10n 5n 5n 245n 500n)
rclk clk_src clk 1k
ven en_src 0 {vccd}
ren en_src en 1k

* CLOCK GENERATOR
* pump_on is tied to vdd, so every clk edge moves the phases. The toggle starts cleared with its
* start latch set, as in a running pump, which puts phi1 low and phi2 high at time zero, as the
* initial state below assumes.
.ic v(xclockgen.phase)=0 v(xclockgen.started)={vdd}
xclockgen clk en vdd strobe phi1 phi2 vdd 0 clockgen
xwires_clockgen clk en vdd strobe phi1 phi2 vdd 0 wires_clockgen

* PUMP AND ITS LOADS
* The comparator loads strobe and tap. Its own pump_on output goes nowhere.
xpump phi1 phi2 vout v1 v2 v3 v4 v5 vdd 0 pump
xdivider vout tap 0 divider
xwires_divider vout tap 0 wires_divider
xdischarge en vout v1 v2 v3 v4 v5 vdd 0 discharge
xwires_discharge en vout v1 v2 v3 v4 v5 vdd 0 wires_discharge
xcomparator strobe en tap vref pump_request trip vdd vccd 0 comparator
xwires_comparator strobe en tap vref pump_request trip vdd vccd 0 wires_comparator
vref vref_src 0 1.2
rref vref_src vref 10k
ctrip trip 0 5f

* OUTPUT HOLD
* The divider hangs on vout, so the current into vhold is what the pump delivers beyond it.
.param vhold=8.0
vhold vout 0 {vhold}

* INITIAL STATE
* Settled levels, so that a few periods suffice. The series midpoints have no DC path and need a
* value in any case. At 8.0 V the stages share the lift evenly. At 2.5 V the pump is charge-limited,
* the inner nodes sit below vdd, and each high flying node stops about 1.1 V above the low one.
.param high={vhold > 4}
.param step={(vhold - vdd)/6}
.param n1={high ? vdd + step : 0.12*vhold} n2={high ? vdd + 2*step : 0.29*vhold}
.param n3={high ? vdd + 3*step : 0.44*vhold} n4={high ? vdd + 4*step : 0.55*vhold}
.param n5={high ? vdd + 5*step : 0.76*vhold}
.param top1={max(n1, vdd + 1.1)} top2={max(n2, n1 + 1.1)} top3={max(n3, n2 + 1.1)}
.param top4={max(n4, n3 + 1.1)} top5={max(n5, n4 + 1.1)} top6={max(vhold, n5 + 1.1)}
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
save i(vhold)

* The clockgen timers need 1 ns steps. At 2 ns they drop or add an edge now and then.
* Averages run over whole clk periods, 4 at 8.0 V and 5 at 2.5 V, after the settling. The
* pump nodes settle with a time constant near 2 us, so the 8.0 V average starts at 3 us.
tran 1n 5.01u
meas tran i_high avg i(vhold) from=3.01u to=5.01u > /dev/null
let high_ua = i_high*1e6
set iout_ua = "$&high_ua"
alterparam vhold=2.5
reset
tran 1n 4.01u
meas tran i_low avg i(vhold) from=1.51u to=4.01u > /dev/null
let low_ua = i_low*1e6

echo "iout_ua = $iout_ua"
echo "iout_low_ua = $&low_ua"
.endc
.end
