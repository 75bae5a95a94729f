alcove-lift discharge: disable from regulated levels at 8.1 V, then a 1.5 us disable and warm re-enable

.include spice/wires.spice
* chgtol=1e-15 keeps the latch nodes, a few femtofarads each, under the truncation error control.
.option method=gear chgtol=1e-15

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}

* CLOCK AND ENABLE
* The discharge run drops en at 0.2 us and holds clk low, so the run can take long steps once the
* nodes have emptied. A running clk made that run eight times slower for the same figures. The
* re-enable run drops en at 0.2 us as well, raises it again at 1.7 us with the bench clock running
* from 0.5 us, and follows the first pump edges of the warm restart.
.param reenable=0
vclk clk_src 0 pulse(0 {vccd*reenable} 0.5u 5n 5n 245n 500n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 {vccd} 0.2u {vccd} 0.205u 0 1.7u 0 1.705u {vccd*reenable})
ren en_src en 1k

* CLOCK GENERATOR
* The toggle starts cleared, which puts phi1 low and phi2 high while en is high, as the initial
* state below assumes.
.ic v(xclockgen.phase)=0 v(xclockgen.started)={vdd} v(xcomparator.q)={vdd} v(xcomparator.qb)=0
xclockgen clk en pump_on strobe phi1 phi2 vdd 0 clockgen
xwires_clockgen clk en pump_on strobe phi1 phi2 vdd 0 wires_clockgen

* PUMP, DIVIDER, COMPARATOR AND DISCHARGE
xpump phi1 phi2 vout v1 v2 v3 v4 v5 vdd 0 pump
xdivider vout tap 0 divider
xwires_divider vout tap 0 wires_divider
xcomparator strobe en tap vref pump_on trip vdd vccd 0 comparator
xwires_comparator strobe en tap vref pump_on trip vdd vccd 0 wires_comparator
xdischarge en vout v1 v2 v3 v4 v5 vdd 0 discharge
xwires_discharge en vout v1 v2 v3 v4 v5 vdd 0 wires_discharge
vref vref_src 0 1.2
rref vref_src vref 10k
ctrip trip 0 5f

* LOAD
cout vout 0 10p
iout vout 0 2n

* REGULATED STATE AT 8.1 V
* The stages share the lift evenly and each high flying node sits one step above the low one.
* The series midpoints have no DC path and need a value in any case.
.param regulated=8.1
.param step={(regulated - vdd)/6}
.param n1={vdd + step} n2={vdd + 2*step} n3={vdd + 3*step} n4={vdd + 4*step} n5={vdd + 5*step}
.param top1={max(n1, vdd + 1.1)} top2={max(n2, n1 + 1.1)} top3={max(n3, n2 + 1.1)}
.param top4={max(n4, n3 + 1.1)} top5={max(n5, n4 + 1.1)} top6={max(regulated, n5 + 1.1)}
.ic v(vout)={regulated} v(v1)={n1} v(v2)={n2} v(v3)={n3} v(v4)={n4} v(v5)={n5}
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

* DISCHARGE RUN
save v(vout) v(v1) v(v2) v(v3) v(v4) v(v5)
tran 50n 20.3u

* DISCHARGE FIGURES
* Times run from the midpoint of the en source edge, as in the regulation bench. A failed
* measure keeps the value it had, so each one starts from a value that it cannot return.
let t_low = -1
meas tran t_low when v(vout)=0.5 fall=1 > /dev/null
if t_low > 0
  let discharge_us = (t_low - 0.2025e-6)*1e6
  echo "discharge_us = $&discharge_us"
else
  echo "vout never fell to 0.5 V"
end

let residual_v = -1e9
let unread = 0
foreach node vout v1 v2 v3 v4 v5
  let level = -1e9
  meas tran level find v($node) at=20.2025u > /dev/null
  if level = -1e9
    let unread = unread + 1
  end
  if level > residual_v
    let residual_v = level
  end
end
if unread = 0
  echo "residual_v = $&residual_v"
else
  echo "residual not measured, a pump node was not read"
end

* RE-ENABLE RUN
* Every node is kept for the ratings, junction and decision checks. The 1 ns steps resolve the
* clock generator's timers and every strobe, as in the pump and crossing benches.
alterparam reenable=1
reset
delete all
save all
tran 1n 6u
write stress.raw
.endc
.end
