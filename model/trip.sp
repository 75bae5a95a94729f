alcove-lift trip characterisation for the model: divider and comparator on a slow output ramp

.include spice/wires.spice

* SUPPLIES
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}

* OUTPUT RAMP
* 0.1 V/us from 6.6 V, 25 mV of vout between strobes, up to 8.6 V at 20.5 us. The run stops
* at the trip, so the long end costs nothing unless the trip point has moved.
vout vout_src 0 pwl(0 6.6 0.5u 6.6 20.5u 8.6)
rout vout_src vout 1k
cout vout 0 10p

* DIVIDER AND COMPARATOR
xdivider vout tap 0 divider
xwires_divider vout tap 0 wires_divider
xcomparator strobe en tap vref pump_on trip vdd vccd 0 comparator
xwires_comparator strobe en tap vref pump_on trip vdd vccd 0 wires_comparator

* REFERENCE AND ENABLE
vref vref_src 0 1.2
rref vref_src vref 10k
* en low for the first 0.3 us clears the latch, whatever state the operating point left.
ven en_src 0 pwl(0 0 0.3u 0 0.305u {vccd})
ren en_src en 1k

* STROBE
* The trip bench's strobe: 25 ns high from 202.5 ns of every 250 ns, with breakpoints through
* regeneration and balanced hold so that no decision rests on a long step.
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
xgp gate_b pump_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn gate_b pump_on 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ctrip trip 0 5f
xbuf_in 0 tap 0 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.option method=gear
.csparam trip_stop={0.75*vccd}

.control
set num_threads=1
save v(vout) v(trip) v(vccd)
stop when v(trip) > $&trip_stop
tran 20n 21u

* THRESHOLD
* The latch decides at the strobe edge (202.5 ns into each 250 ns) before trip rises, so the
* threshold lies between vout at that strobe and at the one before. The midpoint is taken.
* A trip before 1 us, within 50 mV of the ramp's start, is no trip point, and the measure fails.
let half = v(vccd)[0]/2
let t_trip = -1
meas tran t_trip when v(trip)=$&half rise=1 from=1u
if t_trip > 0
  let t_decide = 202.5e-9 + 250e-9*floor((t_trip - 202.5e-9)/250e-9)
  let t_before = t_decide - 250e-9
  meas tran v_decide find v(vout) at=$&t_decide
  meas tran v_before find v(vout) at=$&t_before
  let threshold_v = (v_decide + v_before)/2
  echo "threshold_v = $&threshold_v"
else
  echo "no trip on the ramp"
end
.endc
.end
