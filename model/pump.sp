alcove-lift pump characterisation for the model: held outputs on the linear slope and behind a low output

.include spice/wires.spice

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
* initial states below assume.
.ic v(xclockgen.phase)=0 v(xclockgen.started)={vdd}
xclockgen clk en vdd strobe phi1 phi2 vdd 0 clockgen
xwires_clockgen clk en vdd strobe phi1 phi2 vdd 0 wires_clockgen

* PUMP AND ITS LOADS
* vstage1 carries every charge that enters the pump from vdd, vdivider the divider's draw.
vstage1 vdd pump_vdd 0
xpump phi1 phi2 vout v1 v2 v3 v4 v5 pump_vdd 0 pump
vdivider vout divider_top 0
xdivider divider_top tap 0 divider
xwires_divider divider_top tap 0 wires_divider
xdischarge en vout v1 v2 v3 v4 v5 vdd 0 discharge
xwires_discharge en vout v1 v2 v3 v4 v5 vdd 0 wires_discharge
xcomparator strobe en tap vref pump_request trip vdd vccd 0 comparator
xwires_comparator strobe en tap vref pump_request trip vdd vccd 0 wires_comparator
vref vref_src 0 1.2
rref vref_src vref 10k
ctrip trip 0 5f

* MIM UNIT
* One flying capacitor unit on a 1 V/us ramp, for the node capacitances at this corner.
vunit unit 0 pwl(0 0 10u 10)
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* OUTPUT HOLD
.param vhold=8.5 settled=1
vhold vout 0 {vhold}

* INITIAL STATE
* Settled runs start from the pump bench's levels. Above 4 V the stages share the lift evenly.
* At 2.5 V the inner nodes sit below vdd and each high flying node stops about 1.1 V above the
* low one. The fill run starts from the state that the discharge block leaves: every pump node
* empty, and each series midpoint at half its bottom plate's phase.
.param high={vhold > 4}
.param step={(vhold - vdd)/6}
.param n1={settled ? (high ? vdd + step : 0.12*vhold) : 0} n2={settled ? (high ? vdd + 2*step : 0.29*vhold) : 0}
.param n3={settled ? (high ? vdd + 3*step : 0.44*vhold) : 0} n4={settled ? (high ? vdd + 4*step : 0.55*vhold) : 0}
.param n5={settled ? (high ? vdd + 5*step : 0.76*vhold) : 0}
.param top1={settled ? max(n1, vdd + 1.1) : 0} top2={settled ? max(n2, n1 + 1.1) : 0}
.param top3={settled ? max(n3, n2 + 1.1) : 0} top4={settled ? max(n4, n3 + 1.1) : 0}
.param top5={settled ? max(n5, n4 + 1.1) : 0} top6={settled ? max(vhold, n5 + 1.1) : 0}
.param low1={settled ? vdd : 0}
.ic v(v1)={n1} v(v2)={n2} v(v3)={n3} v(v4)={n4} v(v5)={n5}
.ic v(xpump.fly1a)={low1} v(xpump.fly1b)={top1} v(xpump.well1)={top1} v(xpump.well_mid1)={top1/2}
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
save i(vhold) i(vdivider) i(vstage1) i(vunit) v(tap)

* HELD OUTPUTS
* Both lie above the knee of the pump's current at every corner (8.2 V at ss_cold, where 8.0 V
* is already charge-limited), so the two points give the slope and the open-circuit voltage.
* Each averages eight edges after 1.5 us of settling.
foreach held 9.5 8.5
  alterparam vhold=$held
  alterparam settled=1
  reset
  tran 1n 3.51u
  meas tran i_out avg i(vhold) from=1.51u to=3.51u
  meas tran i_divider avg i(vdivider) from=1.51u to=3.51u
  meas tran v_tap avg v(tap) from=1.51u to=3.51u
  meas tran i_unit avg i(vunit) from=1.51u to=3.51u
  echo "held_v $held out_a $&i_out divider_a $&i_divider tap_v $&v_tap unit_a $&i_unit"
  destroy all
end

* LOW OUTPUT
* A stage's packet limit shows behind a low output, where every stage is charge-limited. Settled
* at 2.5 V, as in the pump bench, the chain carries the packet of its weakest stage. Filling from
* empty, with every node low, stage 1 draws the packet of a fresh chain from vdd. The first
* microsecond of the fill holds the one-time charge of stage 1's own flying capacitors and is
* left out.
alterparam vhold=2.5
alterparam settled=1
reset
tran 1n 4.01u
meas tran i_out avg i(vhold) from=1.51u to=4.01u
meas tran i_divider avg i(vdivider) from=1.51u to=4.01u
echo "settled_v 2.5 out_a $&i_out divider_a $&i_divider"
destroy all

alterparam settled=0
reset
tran 1n 5.01u
meas tran i_fill avg i(vstage1) from=1.01u to=5.01u
echo "fill_v 2.5 stage1_a $&i_fill"
.endc
.end
