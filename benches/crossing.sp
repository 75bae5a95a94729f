alcove-lift crossing clocks: clockgen driving the pump at its working level

.include spice/wires.spice

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}

* CLOCK AND ENABLE
* pump_on is tied to vdd, so every clk edge moves the phases.
vclk clk_src 0 pulse(0 {vccd} 10n 5n 5n 245n 500n)
rclk clk_src clk 1k
ven en_src 0 {vccd}
ren en_src en 1k

* CLOCK GENERATOR
* The toggle starts cleared with its start latch set, as in a running pump, so that phi2 starts
* high. Left to the operating point either latch can sit metastable and swallow the first edge.
.ic v(xclockgen.phase)=0 v(xclockgen.started)={vdd}
xclockgen clk en vdd strobe phi1 phi2 vdd 0 clockgen
xwires_clockgen clk en vdd strobe phi1 phi2 vdd 0 wires_clockgen

* PUMP
* vout is held at 7.5 V and every pump node starts at its settled level, with the stages
* sharing the lift evenly, so the phases see the pump's working load from the first edge. phi1
* is low at time zero, so each stage's phi1 branch sits on its input and the phi2 branch a
* step higher. The series midpoints have no DC path and need a value in any case.
xpump phi1 phi2 vout v1 v2 v3 v4 v5 vdd 0 pump
vout vout 0 7.5
.param step={(7.5 - vdd)/6}
.param n1={vdd + step} n2={vdd + 2*step} n3={vdd + 3*step} n4={vdd + 4*step} n5={vdd + 5*step}
.param top1={max(n1, vdd + 1.1)} top2={max(n2, n1 + 1.1)} top3={max(n3, n2 + 1.1)}
.param top4={max(n4, n3 + 1.1)} top5={max(n5, n4 + 1.1)} top6={max(7.5, n5 + 1.1)}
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

* Gear at 1 ns print steps matches trapezoidal at 0.1 ns within 0.005 of vdd on the fast
* phase steps into the pump, in a third of the time.
.option method=gear

* STROBE LOAD
* Comparator clock inputs, 20 um of thick-oxide gate at L = 0.5 um, about 60 fF with wiring.
xsp1 strobe_b strobe vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.58 ps=15.58
xsn1 strobe_b strobe 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xsp2 strobe_c strobe vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.58 ps=15.58
xsn2 strobe_c strobe 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

.control
set num_threads=1
save v(phi1) v(phi2) v(vdd)
* The run ends at 700 ns, because the phase edge comes up to 110 ns after its clk edge at
* ss_cold and the third crossing must fall inside the run.
tran 1n 700n

* phi1 rises at the first and third clk edges and falls at the second. The crossings at the
* second and third edges are measured.
let supply = v(vdd)[0]
let split = v(phi1) - v(phi2)
* The measures print to /dev/null, so that only the two figures appear as name = value.
meas tran v_rise find v(phi1) when split=0 rise=2 > /dev/null
meas tran v_fall find v(phi1) when split=0 fall=1 > /dev/null
let rise_frac = v_rise/supply
let fall_frac = v_fall/supply
echo "rise_frac = $&rise_frac"
echo "fall_frac = $&fall_frac"
.endc
.end
