alcove-lift regulation: enable, start-up, regulation, disable

.include spice/alcove_lift.spice
.include spice/wires.spice
.option method=gear rshunt=1e15

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}

* MACRO
xdut clk en test vref vout atest trip vdd vccd 0 alcove_lift

* LOADS
cout vout 0 10p
iout vout 0 2n
catest atest 0 30p
ratest atest 0 100k

* INPUTS
* en rises at 1 us and falls at 55 us. A quick re-enable is left to the restart run.
* The clock runs on for 5 us of the disable, long enough to show that the gate holds both phases,
* and then stops, because its edges would set the step for the rest of the run. The second source
* is the clock inverted from 60.2 us on, so the two cancel edge for edge.
.param test_on=0
vclk clk_src clk_stop pulse(0 {vccd} 0.2u 5n 5n 245n 500n)
vclk_stop clk_stop 0 pulse(0 {-vccd} 60.2u 5n 5n 245n 500n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 1u 0 1.005u {vccd} 55u {vccd} 55.005u 0)
ren en_src en 1k
vtest test_src 0 {vccd*test_on}
rtest test_src test 1k
vref vref_src 0 1.2
rref vref_src vref 10k

* STALE TRIP
* The trip latch starts set, as after an earlier run, and must be cleared while en is low.
.ic v(xdut.xcomparator.q)={vdd} v(xdut.xcomparator.qb)=0 v(xdut.xclockgen.phase)=0

.control
set num_threads=1

* FALSE DIVIDER STATE
* The kit's res_xhigh_po body turns negative beyond a few hundred volts, and a Newton step on a
* fast phase edge can throw a unit there, where it stays and drives its neighbours (interior
* nodes near -5 MV). A run stops as soon as any unit's interior leaves -5 to 20 V and starts
* again with another step, so that every figure comes from a run whose divider stayed physical.
* The steps stay at 1 ns and below. With up to 20 ns, the comparator's StrongARM and the
* toggle flip-flop changed state within one step while nothing drove them, which moved the
* regulated output to 8.05 V at tt, and a 2 ns limit still left a false first trip at ff_cold.
* At 1 ns no latch moved at any corner, and 0.5 ns gave the same figures at ff_cold.
let finished = 0
foreach step 1n 0.65n 0.45n 0.85n 0.55n 0.35n
  foreach node xdut.xdivider.xrb1.x0.t1 xdut.xdivider.xrb2.x0.t1 xdut.xdivider.xrb3.x0.t1 xdut.xdivider.xrb4.x0.t1 xdut.xdivider.xrt1.x0.t1
    stop when v($node) > 20
    stop when v($node) < -5
  end
  foreach node xdut.xdivider.xrt2.x0.t1 xdut.xdivider.xrt3.x0.t1 xdut.xdivider.xrt4.x0.t1 xdut.xdivider.xrt5.x0.t1 xdut.xdivider.xrt6.x0.t1
    stop when v($node) > 20
    stop when v($node) < -5
  end
  foreach node xdut.xdivider.xrt7.x0.t1 xdut.xdivider.xrt8.x0.t1 xdut.xdivider.xrt9.x0.t1 xdut.xdivider.xrt10.x0.t1 xdut.xdivider.xrt11.x0.t1
    stop when v($node) > 20
    stop when v($node) < -5
  end
  foreach node xdut.xdivider.xrt12.x0.t1 xdut.xdivider.xrt13.x0.t1 xdut.xdivider.xrt14.x0.t1 xdut.xdivider.xrt15.x0.t1 xdut.xdivider.xrt16.x0.t1
    stop when v($node) > 20
    stop when v($node) < -5
  end
  foreach node xdut.xdivider.xrt17.x0.t1 xdut.xdivider.xrt18.x0.t1 xdut.xdivider.xrt19.x0.t1 xdut.xdivider.xrt20.x0.t1 xdut.xdivider.xrt21.x0.t1
    stop when v($node) > 20
    stop when v($node) < -5
  end
  foreach mark 5u 10u 15u 20u 25u 30u 35u 40u 45u 50u 55u 60u 65u 70u
    stop when time = $mark
  end
  tran $step 75.5u
  let reached = time[length(time) - 1]
  let next = 5u
  while abs(reached - next) < 1n
    echo "progress: $&reached s"
    resume
    let reached = time[length(time) - 1]
    let next = next + 5u
  end
  let last = length(time) - 1
  let reached = time[last]
  if reached > 75u
    let finished = 1
    break
  end
  echo "divider left its range at $&reached s with a $step step, run again"
  delete all
  reset
end
if finished = 0
  echo "no run kept the divider in range"
  quit 1
end
write stress.raw

let half = v(vccd)[0]/2
meas tran t_seven when v(vout)=7.0 rise=1
let startup_us = (t_seven - 1.0025e-6)*1e6
meas tran t_first_trip when v(trip)=$&half rise=1
meas tran vmax max v(vout) from=$&t_first_trip to=55u
meas tran vmin min v(vout) from=$&t_first_trip to=55u
meas tran vavg avg v(vout) from=$&t_first_trip to=55u
meas tran isupply avg i(vdd) from=$&t_first_trip to=55u
meas tran iccd avg i(vccd) from=$&t_first_trip to=55u
meas tran t_low when v(vout)=0.5 fall=1 td=55u
let discharge_us = (t_low - 55.0025e-6)*1e6
let idd_ua = -(isupply + iccd)*1e6

* RESIDUAL CHARGE
let residual_v = 0
foreach node vout xdut.v1 xdut.v2 xdut.v3 xdut.v4 xdut.v5
  meas tran level find v($node) at=75u
  if level > residual_v
    let residual_v = level
  end
end

* WELL FORWARD BIAS
* Each stage's p-well sits on the stage input and its deep n-well on wellk. The schematic has no
* junction between them, so the largest p-well to deep n-well voltage of the whole run is reported,
* or zero where no stage ever forward biases.
let well_forward_v = 0
let forward = vecmax(v(vdd) - v(xdut.xpump.well1))
echo "well_forward_stage1_v = $&forward"
if forward > well_forward_v
  let well_forward_v = forward
end
let forward = vecmax(v(xdut.v1) - v(xdut.xpump.well2))
echo "well_forward_stage2_v = $&forward"
if forward > well_forward_v
  let well_forward_v = forward
end
let forward = vecmax(v(xdut.v2) - v(xdut.xpump.well3))
echo "well_forward_stage3_v = $&forward"
if forward > well_forward_v
  let well_forward_v = forward
end
let forward = vecmax(v(xdut.v3) - v(xdut.xpump.well4))
echo "well_forward_stage4_v = $&forward"
if forward > well_forward_v
  let well_forward_v = forward
end
let forward = vecmax(v(xdut.v4) - v(xdut.xpump.well5))
echo "well_forward_stage5_v = $&forward"
if forward > well_forward_v
  let well_forward_v = forward
end
let forward = vecmax(v(xdut.v5) - v(xdut.xpump.well6))
echo "well_forward_stage6_v = $&forward"
if forward > well_forward_v
  let well_forward_v = forward
end

echo "startup_us = $&startup_us"
echo "vout_min_v = $&vmin"
echo "vout_max_v = $&vmax"
echo "vout_avg_v = $&vavg"
echo "idd_ua = $&idd_ua"
echo "discharge_us = $&discharge_us"
echo "residual_v = $&residual_v"
echo "well_forward_v = $&well_forward_v"
.endc
.end
