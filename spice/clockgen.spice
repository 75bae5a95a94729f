* clockgen: thick-oxide input buffers, one-shot strobe and window timers, pulse-gated toggle, crossing generator and pump drivers with cross-coupled keepers
.subckt clockgen clk en pump_on strobe phi1 phi2 vdd vss

* INPUT BUFFERS
* clk and en swing to vccd only, which may sit 0.4 V below vdd. The pMOS then sees
* |Vgs| = 0.4 V at most, below |Vtp| at every corner, so the buffers draw no static current.
xp1 clk_bar clk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* trip near vdd/2
xn1 clk_bar clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit
xp2 clk_buf clk_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn2 clk_buf clk_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit
xp3 clk_late_bar clk_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn3 clk_late_bar clk_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit
xp4 en_bar en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* trip near vdd/2
xn4 en_bar en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit
xp5 en_buf en_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn5 en_buf en_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit

* RISING-EDGE TIMERS
* Each timer is a one-shot that times only on the rising ramp of a poly resistor into a
* pMOS gate capacitor, and is reset while clk is low. The pMOS capacitor drops out once the
* ramp passes vdd - |Vtp|, which shortens the slow corners, so the delays spread by 1.7x
* over the corners rather than 2.5x for a plain RC and inverter.
xp6 ramp_rise clk_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ;* low on-resistance against the timing resistors
xn6 ramp_rise clk_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* reset only, 250 ns to settle

* strobe timer, 18 to 32 ns
xr1 ramp_rise strobe_ramp_rise vss sky130_fd_pr__res_high_po w=0.35 l=105 ;* about 100 kOhm
xc1 strobe_ramp_rise vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 ;* 64 fF linear part of the timing capacitor
xp7 vdd strobe_ramp_rise vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ;* 240 fF gate capacitor, drops out above vdd - |Vtp|
xp8 strobe_wait_rise strobe_ramp_rise vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ;* strong pMOS raises the trip point at the fast corners
xn8 strobe_wait_rise strobe_ramp_rise vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit
xp9 strobe_rise_bar clk_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xp10 strobe_rise_bar strobe_wait_rise vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn10 strobe_rise_bar clk_buf strobe_rise_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit
xn11 strobe_rise_stack strobe_wait_rise vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit

* window opens 52 to 82 ns after the edge, once pump_on has settled
xr2 ramp_rise edge_ramp_rise vss sky130_fd_pr__res_high_po w=0.35 l=170 ;* about 160 kOhm
xc2 edge_ramp_rise vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8 ;* 125 fF, same MIM share as the strobe timer
xp12 vdd edge_ramp_rise vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ;* 480 fF gate capacitor
xp13 edge_wait_rise edge_ramp_rise vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ;* same reader as the strobe timer
xn13 edge_wait_rise edge_ramp_rise vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit
xp14 edge_due_rise edge_wait_rise vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn14 edge_due_rise edge_wait_rise vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit

* window closes 11 to 17 ns later
xr3 ramp_rise close_ramp_rise vss sky130_fd_pr__res_high_po w=0.35 l=225 ;* about 210 kOhm
xc3 close_ramp_rise vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8 ;* as the opening timer
xp15 vdd close_ramp_rise vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ;* as the opening timer
xp16 close_wait_rise close_ramp_rise vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ;* same reader as the strobe timer
xn16 close_wait_rise close_ramp_rise vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit
xp17 window_rise_bar edge_due_rise vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xp18 window_rise_bar close_wait_rise vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn17 window_rise_bar edge_due_rise window_rise_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit
xn18 window_rise_stack close_wait_rise vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit

* FALLING-EDGE TIMERS
* Mirror of the rising-edge timers. clk_late_bar, like ramp_fall, sits three gate levels from
* clk, so each pulse and its ramp start together.
xp19 ramp_fall clk_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ;* as ramp_rise
xn19 ramp_fall clk_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* as ramp_rise

* strobe timer
xr4 ramp_fall strobe_ramp_fall vss sky130_fd_pr__res_high_po w=0.35 l=105 ;* as the rising-edge strobe timer
xc4 strobe_ramp_fall vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 ;* as the rising-edge strobe timer
xp20 vdd strobe_ramp_fall vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ;* as the rising-edge strobe timer
xp21 strobe_wait_fall strobe_ramp_fall vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ;* as the rising-edge reader
xn21 strobe_wait_fall strobe_ramp_fall vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit
xp22 strobe_fall_bar clk_late_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xp23 strobe_fall_bar strobe_wait_fall vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn22 strobe_fall_bar clk_late_bar strobe_fall_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit
xn23 strobe_fall_stack strobe_wait_fall vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit

* window opening
xr5 ramp_fall edge_ramp_fall vss sky130_fd_pr__res_high_po w=0.35 l=170 ;* as the rising-edge window
xc5 edge_ramp_fall vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8 ;* as the rising-edge window
xp24 vdd edge_ramp_fall vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ;* as the rising-edge window
xp25 edge_wait_fall edge_ramp_fall vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ;* as the rising-edge reader
xn25 edge_wait_fall edge_ramp_fall vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit
xp26 edge_due_fall edge_wait_fall vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn26 edge_due_fall edge_wait_fall vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit

* window closing
xr6 ramp_fall close_ramp_fall vss sky130_fd_pr__res_high_po w=0.35 l=225 ;* as the rising-edge window
xc6 close_ramp_fall vss sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8 ;* as the rising-edge window
xp27 vdd close_ramp_fall vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ;* as the rising-edge window
xp28 close_wait_fall close_ramp_fall vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ;* as the rising-edge reader
xn28 close_wait_fall close_ramp_fall vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit
xp29 window_fall_bar edge_due_fall vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xp30 window_fall_bar close_wait_fall vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn29 window_fall_bar edge_due_fall window_fall_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit
xn30 window_fall_stack close_wait_fall vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit

* STROBE OUTPUT
xp31 strobe strobe_rise_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* 2 ns edges into 60 fF
xp32 strobe strobe_fall_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* 2 ns edges into 60 fF
xn31 strobe strobe_rise_bar strobe_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ;* stacked, 60 fF load
xn32 strobe_stack strobe_fall_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ;* stacked, 60 fF load

* EDGE GATE
* pump_on and en_buf are steady while a window is open, so the gated clock has no runt pulse.
xp33 window window_rise_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xp34 window window_fall_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn33 window window_rise_bar window_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit
xn34 window_stack window_fall_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit
xp35 toggle_bar window vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xp36 toggle_bar pump_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xp37 toggle_bar en_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn35 toggle_bar window gate_stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stack of three
xn36 gate_stack1 pump_on gate_stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stack of three
xn37 gate_stack2 en_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stack of three
xp38 toggle toggle_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn38 toggle toggle_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit

* TOGGLE FLIP-FLOP
* Master transparent while toggle is low, slave while it is high. en low clears phase,
* which leaves phi1 low and phi2 high.
xn39 phase_bar toggle_bar master vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit pass gate
xp39 phase_bar toggle master vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit pass gate
xp40 master_out master vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn40 master_out master vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit
xp41 master_keep_p master_out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit keeper
xp42 master toggle_bar master_keep_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit keeper
xn41 master toggle master_keep_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit keeper
xn42 master_keep_n master_out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit keeper
xn43 master_out toggle slave vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit pass gate
xp43 master_out toggle_bar slave vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit pass gate
xp44 phase_stack slave vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* NOR pull-up, stacked
xp45 phase en_bar phase_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* NOR pull-up, stacked
xn44 phase slave vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit
xn45 phase en_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit clear
xp46 slave_keep_p phase vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit keeper
xp47 slave toggle slave_keep_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit keeper
xn46 slave toggle_bar slave_keep_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit keeper
xn47 slave_keep_n phase vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit keeper
xp48 phase_bar phase vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn48 phase_bar phase vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit

* CROSSING GENERATOR
* Crossing clock scheme for the Favrat charge pump, sections II and III: phi1 rising crosses
* phi2 falling near vdd/2, and the reverse, with no non-overlap gap. The true path starts
* with an always-on pass gate sized like the complement path's first inverter, so both paths
* carry one gate delay from phase.
xn49 phase vdd true1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* matches xn50
xp49 phase vss true1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* matches xp50
xp50 comp1 phase vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn50 comp1 phase vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit
xp51 true2 true1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn51 true2 true1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit
xp52 comp2 comp1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* unit
xn52 comp2 comp1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* unit
xp53 comp2 true2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* keeper as strong as the path, pulls the two edges together
xn53 comp2 true2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* keeper
xp54 true2 comp2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* keeper
xn54 true2 comp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* keeper
xp55 true3 true2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ;* taper of 4
xn55 true3 true2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ;* taper of 4
xp56 comp3 comp2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ;* taper of 4
xn56 comp3 comp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ;* taper of 4
xp57 comp3 true3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ;* keeper as strong as the path
xn57 comp3 true3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ;* keeper
xp58 true3 comp3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ;* keeper
xn58 true3 comp3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ;* keeper

* The predriver pMOS is kept at 2.2 times the nMOS, below the 3 to 1 of the rest of the chain.
* The driver nMOS then turns on late against the driver pMOS, and latest at the cold corners
* where the pMOS is weakest, which holds both crossings near vdd/2 from ff_hot to ss_cold.
xp59 true4 true3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 ;* slowed on purpose, sets the crossing
xn59 true4 true3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ;* predriver, 1 pF driver gate
xp60 comp4 comp3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 ;* as xp59
xn60 comp4 comp3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ;* as xn59

* DRIVERS
* The series poly resistors set the edge into a linear 12 pF load (3.1 to 6.4 ns). Into the
* pump the flying nodes float for part of each transition and the phases step in about
* 0.5 ns, so the keepers on phi1 and phi2 hold the two lines complementary and fix where
* they cross.
xp61 drive1 true4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=480 l=0.5 ad=139.2 as=139.2 pd=960.58 ps=960.58 ;* on-resistance small against the series resistor at ss_cold
xn61 drive1 true4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58 ;* 3 to 1 against the pMOS
xr7 drive1 phi1 vss sky130_fd_pr__res_high_po w=16 l=7.5 ;* about 180 ohm, 9 mA peak over 16 um
xp62 drive2 comp4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=480 l=0.5 ad=139.2 as=139.2 pd=960.58 ps=960.58 ;* as xp61
xn62 drive2 comp4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58 ;* as xn61
xr8 drive2 phi2 vss sky130_fd_pr__res_high_po w=16 l=7.5 ;* as xr7
xp63 phi2 phi1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58 ;* keeper, 4.4 to 1 for a trip point near vdd/2 at 1.6 V
xn63 phi2 phi1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 ;* keeper, a third of the driver nMOS
xp64 phi1 phi2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58 ;* as xp63
xn64 phi1 phi2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 ;* as xn63
.ends clockgen
