alcove-lift trip point: divider, comparator and clock generator, slow and fast output ramps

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

* BENCH CLOCK
* 2 MHz from 0.2 us with 5 ns edges, through the clock pin's 1 kOhm.
* vmark sits at 0 V and only adds breakpoints after each clk edge. A step across the strobe
* edge, or one longer than the 3 ns in which a balanced latch diverges at ss_cold, can resolve
* the StrongARM the wrong way. Fine corners every 0.5 ns from 3.5 to 14.5 ns after the edge starts
* cover the strobe rise and the regeneration, and hold corners every 2 ns up to 54.5 ns the rest
* of the strobe. At the five corners the strobe crosses half supply 3.9 to 6.2 ns after the edge
* starts and falls back 19.5 to 52.1 ns after it. Move fine_from and the hold count with them.
.param fine_from=3.5n fine=0.5n hold=2n
.func fine_corner(k) {200n + fine_from + k*fine}
.func hold_corner(k) {200n + fine_from + 22*fine + k*hold}
vclk clk_src clk_mark pulse(0 {vccd} 0.2u 5n 5n 245n 500n)
vmark clk_mark 0 pwl(0 0 200n 0
+ {fine_corner(0)} 0 {fine_corner(1)} 0 {fine_corner(2)} 0 {fine_corner(3)} 0 {fine_corner(4)} 0
+ {fine_corner(5)} 0 {fine_corner(6)} 0 {fine_corner(7)} 0 {fine_corner(8)} 0 {fine_corner(9)} 0
+ {fine_corner(10)} 0 {fine_corner(11)} 0 {fine_corner(12)} 0 {fine_corner(13)} 0 {fine_corner(14)} 0
+ {fine_corner(15)} 0 {fine_corner(16)} 0 {fine_corner(17)} 0 {fine_corner(18)} 0 {fine_corner(19)} 0
+ {fine_corner(20)} 0 {fine_corner(21)} 0 {fine_corner(22)} 0
+ {hold_corner(1)} 0 {hold_corner(2)} 0 {hold_corner(3)} 0 {hold_corner(4)} 0 {hold_corner(5)} 0
+ {hold_corner(6)} 0 {hold_corner(7)} 0 {hold_corner(8)} 0 {hold_corner(9)} 0 {hold_corner(10)} 0
+ {hold_corner(11)} 0 {hold_corner(12)} 0 {hold_corner(13)} 0 {hold_corner(14)} 0 {hold_corner(15)} 0
+ {hold_corner(16)} 0 {hold_corner(17)} 0 {hold_corner(18)} 0 {hold_corner(19)} 0 {hold_corner(20)} 0 450n 0) r=200n
rclk clk_src clk 1k

* REGULATION LOOP
* Connected as in the top level, each block with its estimated wires, except that the clock
* generator's en is held low. Its strobe runs from clk alone, and its parked phases carry no
* figure here but cost most of the run time when they switch.
xclockgen clk clockgen_en pump_on strobe phi1 phi2 vdd 0 clockgen
xwires_clockgen clk clockgen_en pump_on strobe phi1 phi2 vdd 0 wires_clockgen
xdivider vout tap 0 divider
xwires_divider vout tap 0 wires_divider
xcomparator strobe en tap vref pump_on trip vdd vccd 0 comparator
xwires_comparator strobe en tap vref pump_on trip vdd vccd 0 wires_comparator
xbuffer test tap atest vdd 0 buffer
xwires_buffer test tap atest vdd 0 wires_buffer

* PHASE LINES
* The parked phase lines each carry a 1 pF stand-in for the pump.
cphi1 phi1 0 1p
cphi2 phi2 0 1p

* LOADS
catest atest 0 30p
ratest atest 0 100k
ctrip trip 0 5f ;* sequencer input

* INPUTS
.param reference=1.2
vref vref_src 0 {reference}
rref vref_src vref 10k
* en low for the first 0.3 us clears the latch, whatever state the operating point left.
ven en_src 0 pwl(0 0 0.3u 0 0.305u {vccd})
ren en_src en 1k
vclockgen_en clockgen_en_src 0 0
rclockgen_en clockgen_en_src clockgen_en 1k
vtest test_src 0 0
rtest test_src test 1k

* The toggle starts cleared, as after en low.
.ic v(xclockgen.phase)=0

.option method=gear
.csparam trip_stop={0.75*vccd}

* MISMATCH SAMPLES
* vsample carries the kit's mismatch switch into the control section. A mismatch sample runs the
* slow ramp alone, because only trip_v has a mismatch row.
vsample sample_node 0 {MC_MM_SWITCH}
rsample sample_node 0 1meg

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
let sample = @vsample[dc]
if sample > 0.5
  quit 0
end
alterparam fast=1
reset
delete all
save v(vout) v(tap) v(trip) v(vref) v(vccd)
stop when v(trip) > $&trip_stop
tran 20n 4.5u
let half = v(vccd)[0]/2
meas tran t_trip_fast when v(trip)=$&half rise=1
meas tran vout_at_fast_trip find v(vout) at=t_trip_fast
echo "trip_fast_v = $&vout_at_fast_trip"
.endc
.end
