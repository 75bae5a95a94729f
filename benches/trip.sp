alcove-lift trip point: divider and comparator, slow and fast output ramps

.include spice/wires.spice

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}

* OUTPUT RAMPS
* Slow pass from 7.2 V at 0.1 V/us (25 mV of vout between strobes), then a fresh start
* at 0.8 V/us from 5.0 V, the fastest first approach seen at ff.
.param fast=0 vstart={7.2-2.2*fast} rate={0.1e6+0.7e6*fast}
vout vout_src 0 dc {vstart} pwl(0 {vstart} 0.5u {vstart} {0.5u+3.2/rate} {vstart+3.2})
rout vout_src vout 1k
cout vout 0 10p

* DIVIDER AND COMPARATOR
xdivider vout tap 0 divider
xwires_divider vout tap 0 wires_divider
xcomparator strobe en tap vref pump_on trip vdd vccd 0 comparator
xwires_comparator strobe en tap vref pump_on trip vdd vccd 0 wires_comparator

* REFERENCE AND ENABLE
.param reference=1.2
vref vref_src 0 {reference}
rref vref_src vref 10k
* en low for the first 0.3 us clears the latch, whatever state the operating point left.
ven en_src 0 pwl(0 0 0.3u 0 0.305u {vccd})
ren en_src en 1k

* STROBE
* 25 ns high at every clk edge, 4 MHz, shaped by two thick-oxide inverters from a 1 kOhm source.
* The source has corners every 0.5 ns from 202.5 to 209 ns, where the latch regenerates, and every
* 2 ns from there to 229 ns, where a latch left near balance at ss_cold still diverges with a time
* constant near 3 ns. The breakpoints hold the step well below both, because a step across the
* strobe edge, or longer than that time constant, can resolve the StrongARM the wrong way.
vstb stb_src 0 pwl(0 0 200n 0
+ 202.5n {0.5*vccd} 203n {0.6*vccd} 203.5n {0.7*vccd} 204n {0.8*vccd} 204.5n {0.9*vccd} 205n {vccd}
+ 205.5n {vccd} 206n {vccd} 206.5n {vccd} 207n {vccd} 207.5n {vccd} 208n {vccd} 208.5n {vccd} 209n {vccd}
+ 211n {vccd} 213n {vccd} 215n {vccd} 217n {vccd} 219n {vccd} 221n {vccd} 223n {vccd} 225n {vccd}
+ 227n {vccd} 229n {vccd} 230n {vccd} 235n 0 450n 0) r=200n
rstb stb_src stb_in 1k
xsp1 stb_b stb_in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 stb_b stb_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 strobe stb_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn2 strobe stb_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NEXT STAGES
* Clock gate input on pump_on, sequencer input on trip, test buffer input pair on tap.
xgp gate_b pump_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn gate_b pump_on 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ctrip trip 0 5f
xbuf_in 0 tap 0 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.option method=gear
.csparam trip_stop={0.75*vccd}

.control
set num_threads=1
save v(vout) v(tap) v(trip) v(vref) v(vccd)

* SLOW RAMP
* Each run stops once trip is well past half of vccd, because nothing after the first trip is measured.
stop when v(trip) > $&trip_stop
tran 20n 6.5u
let half = v(vccd)[0]/2
* A trip before 1 us, within 50 mV of the ramp's start, is no trip point. The measure then
* fails, which voids the run.
meas tran t_trip when v(trip)=$&half rise=1 from=1u
meas tran vout_at_trip find v(vout) at=t_trip
echo "trip_v = $&vout_at_trip"

* FAST RAMP
alterparam fast=1
reset
delete all
stop when v(trip) > $&trip_stop
tran 20n 4.5u
let half = v(vccd)[0]/2
meas tran t_trip_fast when v(trip)=$&half rise=1
meas tran vout_at_fast_trip find v(vout) at=t_trip_fast
echo "trip_fast_v = $&vout_at_fast_trip"
.endc
.end
