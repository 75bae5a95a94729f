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
* the StrongARM the wrong way, and a step of 2.8 ns in the window flipped the toggle before its
* pulse at ss_cold. Fine corners every 0.5 ns from 3.5 to 14.5 ns after the edge starts cover
* the strobe rise and regeneration, hold corners every 2 ns up to 40.5 ns the rest of the
* strobe, and window corners every 2 ns from 52 to 100 ns the toggle pulse. At the five corners
* the strobe crosses half supply 4.7 to 7.8 ns after the edge starts and falls back 23.0 to
* 37.4 ns after it, and the toggle pulse runs from 54.6 to 97.2 ns at the widest. Move
* fine_from and window_from with them.
.param fine_from=3.5n fine=0.5n hold=2n window_from=52n
.func fine_corner(k) {200n + fine_from + k*fine}
.func hold_corner(k) {200n + fine_from + 22*fine + k*hold}
.func window_corner(k) {200n + window_from + k*hold}
vclk clk_src clk_mark pulse(0 {vccd} 0.2u 5n 5n 245n 500n)
vmark clk_mark 0 pwl(0 0 200n 0
+ {fine_corner(0)} 0 {fine_corner(1)} 0 {fine_corner(2)} 0 {fine_corner(3)} 0 {fine_corner(4)} 0
+ {fine_corner(5)} 0 {fine_corner(6)} 0 {fine_corner(7)} 0 {fine_corner(8)} 0 {fine_corner(9)} 0
+ {fine_corner(10)} 0 {fine_corner(11)} 0 {fine_corner(12)} 0 {fine_corner(13)} 0 {fine_corner(14)} 0
+ {fine_corner(15)} 0 {fine_corner(16)} 0 {fine_corner(17)} 0 {fine_corner(18)} 0 {fine_corner(19)} 0
+ {fine_corner(20)} 0 {fine_corner(21)} 0 {fine_corner(22)} 0
+ {hold_corner(1)} 0 {hold_corner(2)} 0 {hold_corner(3)} 0 {hold_corner(4)} 0 {hold_corner(5)} 0
+ {hold_corner(6)} 0 {hold_corner(7)} 0 {hold_corner(8)} 0 {hold_corner(9)} 0 {hold_corner(10)} 0
+ {hold_corner(11)} 0 {hold_corner(12)} 0 {hold_corner(13)} 0
+ {window_corner(0)} 0 {window_corner(1)} 0 {window_corner(2)} 0 {window_corner(3)} 0 {window_corner(4)} 0
+ {window_corner(5)} 0 {window_corner(6)} 0 {window_corner(7)} 0 {window_corner(8)} 0 {window_corner(9)} 0
+ {window_corner(10)} 0 {window_corner(11)} 0 {window_corner(12)} 0 {window_corner(13)} 0 {window_corner(14)} 0
+ {window_corner(15)} 0 {window_corner(16)} 0 {window_corner(17)} 0 {window_corner(18)} 0 {window_corner(19)} 0
+ {window_corner(20)} 0 {window_corner(21)} 0 {window_corner(22)} 0 {window_corner(23)} 0 {window_corner(24)} 0 450n 0) r=200n
rclk clk_src clk 1k

* REGULATION LOOP
* Connected as in the top level, each block with its estimated wires.
xclockgen clk en pump_on strobe phi1 phi2 vdd 0 clockgen
xwires_clockgen clk en pump_on strobe phi1 phi2 vdd 0 wires_clockgen
xdivider vout tap 0 divider
xwires_divider vout tap 0 wires_divider
xcomparator strobe en tap vref pump_on trip vdd vccd 0 comparator
xwires_comparator strobe en tap vref pump_on trip vdd vccd 0 wires_comparator
xbuffer test tap atest vdd 0 buffer
xwires_buffer test tap atest vdd 0 wires_buffer

* PHASE LINES
* Each phase line of the pump carries 12 pF of flying capacitance, but 12.6 pF to ground made
* the phase edges seven times slower than the extracted pump's. 1 pF gives its edges within
* 0.15 ns (10 to 90%) and its crossings within 0.1 ns at tt, ss_cold and ff_hot. With the pump
* itself in place, both figures came from the same strobes at those corners.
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
vtest test_src 0 0
rtest test_src test 1k

* The toggle starts cleared, as after en low.
.ic v(xclockgen.phase)=0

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
save v(vout) v(tap) v(trip) v(vref) v(vccd)
stop when v(trip) > $&trip_stop
tran 20n 4.5u
let half = v(vccd)[0]/2
meas tran t_trip_fast when v(trip)=$&half rise=1
meas tran vout_at_fast_trip find v(vout) at=t_trip_fast
echo "trip_fast_v = $&vout_at_fast_trip"
.endc
.end
