alcove-lift regulation: cold start, first trip and disable, then regulation from the settled state

.include spice/alcove_lift.spice
.include spice/wires.spice
* The latch nodes hold a few femtofarads, so their whole swing is about 10 fC, the default
* charge tolerance. chgtol=1e-15 brings them under the truncation error control.
.option method=gear rshunt=1e15 chgtol=1e-15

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
* The cold run raises en at 1 us, and the control section drops it 4 us after the first trip and
* ends the run 5.5 us later. The settled run holds en high throughout.
.param settled=0 test_on=0
vclk clk_src 0 pulse(0 {vccd} 0.2u 5n 5n 245n 500n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 {vccd*settled} 1u {vccd*settled} 1.005u {vccd})
ren en_src en 1k
vtest test_src 0 {vccd*test_on}
rtest test_src test 1k
vref vref_src 0 1.2
rref vref_src vref 10k

* STEP CONTROL
* step_scale divides every step limit, for the check that the figures do not depend on the step.
* vscale only carries it into the control section.
.param step_scale=1
vscale scale_node 0 {step_scale}
rscale scale_node 0 1meg

* STALE TRIP
* The trip latch starts set, as after an earlier run, and must be cleared while en is low.
.ic v(xdut.xcomparator.q)={vdd} v(xdut.xcomparator.qb)=0 v(xdut.xclockgen.phase)=0 v(xdut.xclockgen.started)={settled*vdd}

* SETTLED STATE
* The settled run starts with the stages sharing the lift evenly, vout just under the trip point
* and each high flying node one step above the low one. The series midpoints have no DC path and
* need a value in any case. The cold run pins each node where the operating point of the disabled
* macro puts it: stage 1's flying nodes and well at vdd, every other pump node at zero.
.param regulated=7.45
.param step={(regulated - vdd)/6}
.param n1={vdd + step} n2={vdd + 2*step} n3={vdd + 3*step} n4={vdd + 4*step} n5={vdd + 5*step}
.param top1={max(n1, vdd + 1.1)} top2={max(n2, n1 + 1.1)} top3={max(n3, n2 + 1.1)}
.param top4={max(n4, n3 + 1.1)} top5={max(n5, n4 + 1.1)} top6={max(regulated, n5 + 1.1)}
.ic v(vout)={settled*regulated} v(xdut.v1)={settled*n1} v(xdut.v2)={settled*n2} v(xdut.v3)={settled*n3}
.ic v(xdut.v4)={settled*n4} v(xdut.v5)={settled*n5}
.ic v(xdut.xpump.fly1a)={vdd} v(xdut.xpump.fly1b)={vdd + settled*(top1 - vdd)} v(xdut.xpump.well1)={vdd + settled*(top1 - vdd)}
.ic v(xdut.xpump.fly2a)={settled*top2} v(xdut.xpump.fly2b)={settled*n1} v(xdut.xpump.well2)={settled*top2}
.ic v(xdut.xpump.fly3a)={settled*n2} v(xdut.xpump.fly3b)={settled*top3} v(xdut.xpump.well3)={settled*top3}
.ic v(xdut.xpump.fly4a)={settled*top4} v(xdut.xpump.fly4b)={settled*n3} v(xdut.xpump.well4)={settled*top4}
.ic v(xdut.xpump.fly5a)={settled*n4} v(xdut.xpump.fly5b)={settled*top5} v(xdut.xpump.well5)={settled*top5}
.ic v(xdut.xpump.fly6a)={settled*top6} v(xdut.xpump.fly6b)={settled*n5} v(xdut.xpump.well6)={settled*top6}
.ic v(xdut.xpump.well_mid1)={settled*top1/2} v(xdut.xpump.well_mid2)={settled*top2/2}
.ic v(xdut.xpump.well_mid3)={settled*top3/2} v(xdut.xpump.well_mid4)={settled*top4/2}
.ic v(xdut.xpump.well_mid5)={settled*top5/2} v(xdut.xpump.well_mid6)={settled*top6/2}
.ic v(xdut.xpump.mid3a)={settled*n2/2} v(xdut.xpump.mid3b)={settled*(vdd + top3)/2}
.ic v(xdut.xpump.mid4a)={settled*(vdd + top4)/2} v(xdut.xpump.mid4b)={settled*n3/2}
.ic v(xdut.xpump.mid5a)={settled*n4/2} v(xdut.xpump.mid5b)={settled*(vdd + top5)/2}
.ic v(xdut.xpump.mid6a)={settled*(vdd + top6)/2} v(xdut.xpump.mid6b)={settled*n5/2}

.control
set num_threads=1

foreach settled 0 1
  if $settled = 1
    alterparam settled=1
    reset
  end

  * FALSE DIVIDER STATE
  * The kit's res_xhigh_po body turns negative beyond a few hundred volts, and a Newton step on a
  * fast phase edge can throw a unit there, where it stays and drives its neighbours (interior
  * nodes near -5 MV). A run stops as soon as any unit's interior leaves -5 to 20 V and starts
  * again with another step, so that every figure comes from a run whose divider stayed physical.
  * Every step limit is 2 ns or less. With longer steps, or with the default charge tolerance,
  * the StrongARM, the SR latch and the toggle changed state within one step with nothing to drive
  * them. Breakpoints across every strobe and window cost more than this limit, because each one
  * restarts the integration at first order with a tenth of the corner spacing.
  let finished = 0
  foreach limit 2n 1.3n 0.9n 1.7n 1.1n 0.7n
    * A new attempt sits in a new plot, so its settings are read again.
    let scale = @vscale[dc]
    let high = @vccd[dc]
    let half = high/2
    let finished = 0
    let step = $limit*scale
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

    * RUN
    * The run pauses every microsecond. The cold run looks for its first trip there, sets its
    * disable and end, and every 5 us the progress is printed.
    * A stop at the run's own end leaves the analysis paused there, and the next tran after a
    * reset would then pause at once, so the settled run has no stop at 22 us.
    let run_end = 100u
    if $settled = 1
      let run_end = 22u
    end
    let mark = 1u
    while mark < run_end - 0.5u
      stop when time = $&mark
      let mark = mark + 1u
    end
    set tripped = 0
    if $settled = 0
      let enable = vector(6)*0
      let enable[2] = 1u
      let enable[4] = 1.005u
      let enable[5] = high
      alter @ven[pwl] = [ $&enable ]
      tran $&step 100u 0 $&step
      let t_end = 100u
    else
      tran $&step 22u 0 $&step
      let t_end = 22u
    end
    let next = 5u
    let running = 1
    while running
      let reached = time[length(time) - 1]
      let running = 0
      if abs(reached - floor(reached/1u + 0.5)*1u) < 1n
        let running = 1
      end
      if abs(reached - next) < 1n
        echo "progress: $&reached s"
        let next = next + 5u
      end
      if $settled = 0
        if $tripped = 0
          let t_trip = -1
          meas tran t_trip when v(trip)=$&half rise=1 from=1.5u > /dev/null
          if t_trip > 0
            set tripped = 1
            let t_disable = t_trip + 4u
            let t_end = t_disable + 5.5u
            let enable = vector(10)*0
            let enable[2] = 1u
            let enable[4] = 1.005u
            let enable[5] = high
            let enable[6] = t_disable
            let enable[7] = high
            let enable[8] = t_disable + 5n
            alter @ven[pwl] = [ $&enable ]
            stop when time = $&t_end
          end
        end
      end
      if abs(reached - t_end) < 1n | reached > 99.5u
        let running = 0
      end
      if running
        resume
      end
    end
    if $settled = 0
      if $tripped = 0
        if reached > 99.5u
          echo "Error: no trip within 100 us of the cold run"
          quit 1
        end
      end
    end
    if abs(reached - t_end) < 1n
      * LATCH CHECK
      * A resolved StrongARM that changes sides while strobe is steady, or a change of phase
      * with the toggle shut while enabled, has nothing to drive it. The run is made again with
      * the next step, and tools/decisions.tcl still judges the run that is kept.
      let supply = v(vdd)[0]
      let points = length(time)
      let arm = v(xdut.xcomparator.xtap) - v(xdut.xcomparator.xref)
      let arm_before = arm[0,points-2]
      let arm_after = arm[1,points-1]
      let strobe_level = v(xdut.strobe) gt 0.9*supply
      let flips = (arm_before*arm_after lt 0) * (abs(arm_before) gt supply/2) * (abs(arm_after) gt supply/2) * strobe_level[0,points-2] * strobe_level[1,points-1]
      let phase_state = v(xdut.xclockgen.phase) gt supply/2
      let gate_open = v(xdut.xclockgen.toggle) gt supply/2
      let enabled = (v(xdut.xclockgen.en_buf) gt supply/2) * (v(xdut.xclockgen.en_bar) lt supply/2)
      let stray = (phase_state[0,points-2] ne phase_state[1,points-1]) * (1 - gate_open[0,points-2]) * (1 - gate_open[1,points-1]) * enabled[0,points-2] * enabled[1,points-1]
      let events = (mean(flips) + mean(stray))*(points - 1)
      if events < 0.5
        let finished = 1
        break
      end
      echo "latch check: $&events latch changes with nothing to drive them, with a $&step s step, run again"
    else
      echo "divider left its range at $&reached s with a $&step s step, run again"
    end
    delete all
    reset
  end
  if finished = 0
    echo "no run kept the divider in range and its latches still"
    quit 1
  end
  delete all

  if $settled = 0
    write stress.raw

    * COLD RUN
    meas tran t_seven when v(vout)=7.0 rise=1
    let startup_us = (t_seven - 1.0025e-6)*1e6
    meas tran t_first_trip when v(trip)=$&half rise=1 from=1.5u
    meas tran cold_max max v(vout) from=$&t_first_trip to=$&t_disable
    meas tran cold_min min v(vout) from=$&t_first_trip to=$&t_disable
    meas tran t_low when v(vout)=0.5 fall=1 td=$&t_disable
    let discharge_us = (t_low - t_disable - 2.5n)*1e6

    set startup_us = "$&startup_us"
    set discharge_us = "$&discharge_us"
    set cold_max = "$&cold_max"
    set cold_min = "$&cold_min"
  else
    write settled.raw

    * SETTLED RIPPLE
    * Each pump edge is a change of phase. The step of vout across an edge runs from 5 ns before
    * it to 150 ns after, when the packet has arrived. The run has settled when the mean step of
    * the later half of the edges is within 5% of the earlier half. Averages run over whole
    * cycles, from the first edge after 1 us to the last.
    let half = v(vdd)[0]/2
    let edges = 0
    let steps = vector(40)*0
    while edges < 40
      let crossing = edges + 1
      let t_edge = -1
      meas tran t_edge when v(xdut.xclockgen.phase)=$&half cross=$&crossing from=1u > /dev/null
      if t_edge < 0
        break
      end
      if edges = 0
        let t_start = t_edge
      end
      let t_last = t_edge
      let t_before = t_edge - 5n
      let t_after = t_edge + 150n
      meas tran before find v(vout) at=$&t_before > /dev/null
      meas tran after find v(vout) at=$&t_after > /dev/null
      let steps[edges] = after - before
      let edges = edges + 1
    end
    if edges < 4
      echo "Error: $&edges pump edges in the settled run, too few to show settling"
      quit 1
    end
    let count = floor(edges/2)
    let early = 0
    let late = 0
    let index = 0
    while index < count
      let early = early + steps[index]
      let late = late + steps[edges - count + index]
      let index = index + 1
    end
    let settle_change_pct = 200*abs(late - early)/(late + early)
    meas tran settled_max max v(vout) from=$&t_start
    meas tran settled_min min v(vout) from=$&t_start
    meas tran vout_avg_v avg v(vout) from=$&t_start to=$&t_last
    meas tran isupply avg i(vdd) from=$&t_start to=$&t_last
    meas tran iccd avg i(vccd) from=$&t_start to=$&t_last
    let idd_ua = -(isupply + iccd)*1e6
    let step_v = (early + late)/(2*count)

    * REGULATED RANGE
    * The highest and lowest output take in the cold run from its first trip to the disable, which
    * holds the overshoot of the first trip, as well as the settled run.
    let vout_max_v = settled_max
    if $cold_max > vout_max_v
      let vout_max_v = $cold_max
    end
    let vout_min_v = settled_min
    if $cold_min < vout_min_v
      let vout_min_v = $cold_min
    end
  end
end

echo "startup_us = $startup_us"
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
echo "vout_avg_v = $&vout_avg_v"
echo "idd_ua = $&idd_ua"
echo "discharge_us = $discharge_us"
echo "settled_step_v = $&step_v"
echo "settle_change_pct = $&settle_change_pct"
.endc
.end
