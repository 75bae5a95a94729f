alcove-lift start-up on transistors: whole macro from enable to 7.0 V, for the model bench

.include spice/alcove_lift.spice
.include spice/wires.spice
* chgtol=1e-15 keeps the latch nodes, a few femtofarads each, under the truncation error control.
.option method=gear rshunt=1e15 chgtol=1e-15

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}

* MACRO AND LOADS
xdut clk en test vref vout atest trip vdd vccd 0 alcove_lift
cout vout 0 10p
iout vout 0 2n
catest atest 0 30p
ratest atest 0 100k

* INPUTS
* The regulation bench's inputs, with en rising at 1 us. The run ends at 7.0 V.
vclk clk_src 0 pulse(0 {vccd} 0.2u 5n 5n 245n 500n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 1u 0 1.005u {vccd})
ren en_src en 1k
vtest test_src 0 0
rtest test_src test 1k
vref vref_src 0 1.2
rref vref_src vref 10k

* STALE TRIP
.ic v(xdut.xcomparator.q)={vdd} v(xdut.xcomparator.qb)=0 v(xdut.xclockgen.phase)=0

.control
set num_threads=1
save v(vout) v(vdd) v(xdut.strobe) v(xdut.xcomparator.xtap) v(xdut.xcomparator.xref) v(xdut.xcomparator.q)
save v(xdut.xclockgen.phase) v(xdut.xclockgen.toggle) v(xdut.xclockgen.en_buf)
* A stop condition reads only saved nodes.
save xdut.xdivider.xrb1.x0.t1 xdut.xdivider.xrb2.x0.t1 xdut.xdivider.xrb3.x0.t1 xdut.xdivider.xrb4.x0.t1 xdut.xdivider.xrt1.x0.t1
save xdut.xdivider.xrt2.x0.t1 xdut.xdivider.xrt3.x0.t1 xdut.xdivider.xrt4.x0.t1 xdut.xdivider.xrt5.x0.t1 xdut.xdivider.xrt6.x0.t1
save xdut.xdivider.xrt7.x0.t1 xdut.xdivider.xrt8.x0.t1 xdut.xdivider.xrt9.x0.t1 xdut.xdivider.xrt10.x0.t1 xdut.xdivider.xrt11.x0.t1
save xdut.xdivider.xrt12.x0.t1 xdut.xdivider.xrt13.x0.t1 xdut.xdivider.xrt14.x0.t1 xdut.xdivider.xrt15.x0.t1 xdut.xdivider.xrt16.x0.t1
save xdut.xdivider.xrt17.x0.t1 xdut.xdivider.xrt18.x0.t1 xdut.xdivider.xrt19.x0.t1 xdut.xdivider.xrt20.x0.t1 xdut.xdivider.xrt21.x0.t1

* FALSE DIVIDER STATE
* As in the regulation bench, a run whose divider units leave -5 to 20 V is thrown away and
* run again with another step, and no step exceeds 2 ns, so that no latch changes state without
* its input. The run also stops once vout passes 7.0 V.
let finished = 0
foreach step 2n 1.3n 0.9n 1.7n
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
  stop when v(vout) > 7.05
  tran $step 100u 0 $step
  let last = length(time) - 1
  if v(vout)[last] > 7.05
    * LATCH CHECK
    * As in the regulation bench, a run in which a resolved StrongARM changes sides while strobe
    * is steady, or phase changes with the toggle shut, is run again with the next step.
    let supply = v(vdd)[0]
    let arm = v(xdut.xcomparator.xtap) - v(xdut.xcomparator.xref)
    let arm_before = arm[0,last-1]
    let arm_after = arm[1,last]
    let strobe_level = v(xdut.strobe) gt 0.9*supply
    let flips = (arm_before*arm_after lt 0) * (abs(arm_before) gt supply/2) * (abs(arm_after) gt supply/2) * strobe_level[0,last-1] * strobe_level[1,last]
    let phase_state = v(xdut.xclockgen.phase) gt supply/2
    let gate_open = v(xdut.xclockgen.toggle) gt supply/2
    let enabled = v(xdut.xclockgen.en_buf) gt supply/2
    let stray = (phase_state[0,last-1] ne phase_state[1,last]) * (1 - gate_open[0,last-1]) * (1 - gate_open[1,last]) * enabled[0,last-1] * enabled[1,last]
    let events = (mean(flips) + mean(stray))*last
    if events < 0.5
      let finished = 1
      break
    end
    echo "latch check: $&events latch changes with nothing to drive them, with a $step step, run again"
    delete all
    reset
    continue
  end
  let reached = time[last]
  if reached > 99.9u
    echo "Error: vout stayed below 7.0 V for 100 us"
    quit 1
  end
  echo "divider left its range at $&reached s with a $step step, run again"
  delete all
  reset
end
if finished = 0
  echo "Error: no run reached 7.0 V with the divider in range"
  quit 1
end
write startup.raw

* START-UP TIME
* From the midpoint of the en source edge, as in the regulation bench.
meas tran t_seven when v(vout)=7.0 rise=1
let startup_us = (t_seven - 1.0025e-6)*1e6
echo "transistor_startup_us = $&startup_us"
.endc
.end
