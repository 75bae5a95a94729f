* clockgen: thick-oxide input buffers, poly-RC delay line with XOR strobe and window, gated toggle with start latch, crossing generator and phase drivers behind series poly resistors
.subckt clockgen clk en pump_on strobe phi1 phi2 vdd vss

* INPUT BUFFERS
* clk and en swing to vccd only, which may sit 0.4 V below vdd. The pMOS then sees
* |Vgs| = 0.4 V at most, below |Vtp| at every corner, so the buffers draw no static current.
xp1 clk_bar clk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* trip near vdd/2
xn1 clk_bar clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 clk_buf clk_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 clk_buf clk_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 en_bar en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* trip near vdd/2
xn3 en_bar en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 en_buf en_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn4 en_buf en_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DELAY LINE
* Each stage delays both clk edges by a poly resistor into a small MIM capacitor, and a unit
* inverter reads the ramp. The resistors carry the delay, so the line charges only about 0.15 pF
* an edge and draws about 1.1 uA at tt.
xp10 strobe_off_drive clk_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn10 strobe_off_drive clk_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr10 strobe_off_drive strobe_off_ramp vss sky130_fd_pr__res_high_po w=0.35 l=480 ;* 480 kOhm, sets the strobe width
xc10 strobe_off_ramp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ;* 43 fF
xp11 strobe_off_read strobe_off_ramp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn11 strobe_off_read strobe_off_ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp12 strobe_off_bar strobe_off_read vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn12 strobe_off_bar strobe_off_read vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp13 strobe_off strobe_off_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn13 strobe_off strobe_off_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xp14 window_on_drive strobe_off vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn14 window_on_drive strobe_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr14 window_on_drive window_on_ramp vss sky130_fd_pr__res_high_po w=0.35 l=560 ;* 560 kOhm, leaves pump_on time to settle after the strobe
xc14 window_on_ramp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ;* 43 fF
xp15 window_on_read window_on_ramp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn15 window_on_read window_on_ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp16 window_on_bar window_on_read vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn16 window_on_bar window_on_read vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp17 window_on window_on_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn17 window_on window_on_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xp18 window_off_drive window_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn18 window_off_drive window_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr18 window_off_drive window_off_ramp vss sky130_fd_pr__res_high_po w=0.35 l=280 ;* 280 kOhm, window wide enough to flip the toggle at ss_cold
xc18 window_off_ramp vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ;* 27 fF
xp19 window_off_read window_off_ramp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn19 window_off_read window_off_ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp20 window_off_bar window_off_read vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn20 window_off_bar window_off_read vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp21 window_off window_off_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn21 window_off window_off_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STROBE
* High from each clk edge until strobe_off follows it.
xp30 strobe_up clk_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* stacked, twice the unit
xp31 strobe_up strobe_off_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* stacked, twice the unit
xp32 strobe_bar clk_bar strobe_up vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* stacked, twice the unit
xp33 strobe_bar strobe_off strobe_up vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* stacked, twice the unit
xn30 strobe_bar clk_buf strobe_down1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit
xn31 strobe_down1 strobe_off_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit
xn32 strobe_bar clk_bar strobe_down2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit
xn33 strobe_down2 strobe_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit
xp34 strobe strobe_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* 2 ns edges into 60 fF
xn34 strobe strobe_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* 2 ns edges into 60 fF

* WINDOW
* Open from window_on to window_off, so it stays shut while clk is steady and the toggle starts
* from a known state.
xp40 window_up window_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* stacked, twice the unit
xp41 window_up window_off_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* stacked, twice the unit
xp42 window_bar window_on_bar window_up vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* stacked, twice the unit
xp43 window_bar window_off window_up vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* stacked, twice the unit
xn40 window_bar window_on window_down1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit
xn41 window_down1 window_off_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit
xn42 window_bar window_on_bar window_down2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit
xn43 window_down2 window_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stacked, twice the unit
xp44 window window_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn44 window window_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EDGE GATE
* pump_on and en_buf are steady while a window is open, so the gated clock has no runt pulse.
xp50 toggle_bar window vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp51 toggle_bar pump_on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp52 toggle_bar en_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn50 toggle_bar window gate_stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stack of three
xn51 gate_stack1 pump_on gate_stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stack of three
xn52 gate_stack2 en_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* stack of three
xp53 toggle toggle_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn53 toggle toggle_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TOGGLE FLIP-FLOP
* Master transparent while toggle is low, slave while it is high. en low clears phase.
xn54 phase_bar toggle_bar master vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp54 phase_bar toggle master vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp55 master_out master vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn55 master_out master vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp56 master_keep_p master_out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp57 master toggle_bar master_keep_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn56 master toggle master_keep_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn57 master_keep_n master_out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn58 master_out toggle slave vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp58 master_out toggle_bar slave vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp59 phase_stack slave vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* NOR pull-up, stacked
xp60 phase en_bar phase_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* NOR pull-up, stacked
xn59 phase slave vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn60 phase en_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp61 slave_keep_p phase vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp62 slave toggle slave_keep_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn61 slave toggle_bar slave_keep_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn62 slave_keep_n phase vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp63 phase_bar phase vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn63 phase_bar phase vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Whole-circuit transients at a 20 ns maximum step flipped the unloaded master and slave loops
* within one step while toggle was low. A MIM load on each node stops that, and it costs charge
* only when the phases move.
xc63 master vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ;* 53 fF
xc64 slave vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ;* 53 fF

* START LATCH
* en low clears phase and this latch, which parks phi1 and phi2 both low while the discharge
* block empties the pump, so every flying capacitor starts empty. The first toggle after enable
* raises phi1 alone and sets the latch, which lets phi2 follow from the next edge on.
xp64 started_stack en_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* NOR pull-up, stacked
xp65 started started_bar started_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* NOR pull-up, stacked
xn64 started en_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn65 started started_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp66 started_bar_stack phase vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* NOR pull-up, stacked
xp67 started_bar started started_bar_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* NOR pull-up, stacked
xn66 started_bar phase vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn67 started_bar started vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CROSSING GENERATOR
* Crossing clock scheme for the Favrat charge pump, sections II and III: phi1 rising crosses
* phi2 falling near vdd/2, and the reverse, with no non-overlap gap. Both paths start from
* phase_bar, the buffered phase, so that both see the same sharp edge. The complement path
* starts with an always-on pass gate sized like the true path's first inverter, and both paths
* then pass the same three-input NAND, so they carry equal delays. The complement NAND takes the
* start latch, its copy in the true path a tie to vdd. en_buf and the start latch fall a gate
* ahead of comp1, so phi2 cannot pulse when en drops.
xp68 true1 phase_bar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn68 true1 phase_bar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn69 phase_bar vdd comp1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* matches xn68
xp69 phase_bar vss comp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* matches xp68
xp70 true2 true1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp71 true2 en_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp72 true2 vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* always off, matches xp75
xn70 true2 true1 true_stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* stack of three
xn71 true_stack1 en_buf true_stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* stack of three
xn72 true_stack2 vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* stack of three, always on
xp73 comp2 comp1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp74 comp2 en_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp75 comp2 started vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn73 comp2 comp1 comp_stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* stack of three
xn74 comp_stack1 en_buf comp_stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* stack of three
xn75 comp_stack2 started vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* stack of three
xp76 true3 true2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* taper of 2
xn76 true3 true2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* taper of 2
xp77 comp3 comp2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ;* taper of 2
xn77 comp3 comp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* taper of 2

* PREDRIVERS
xp78 true4 true3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ;* taper of 4
xn78 true4 true3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ;* taper of 4
xp79 comp4 comp3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ;* taper of 4
xn79 comp4 comp3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ;* taper of 4

* DRIVERS
* Into the pump the flying nodes float for the first part of each transition, and the phases
* step quickly through it. Once a flying node clamps, its phase carries the whole flying
* capacitance, and the series resistor then sets the current that the pump's switches must
* pass. That current, not the edge time into a linear load, sets how far each flying node
* swings past its clamp. With the resistor the flying-node junctions see at most 0.34 V of
* forward bias at tt and 0.44 V at ff_hot on the pump bench, against 0.59 V and 0.73 V with
* 180 ohm. No keeper ties the two lines, because the resistors set the crossing and the pump's
* own coupling holds it near vdd/2.
xp80 drive1 true4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=128 l=0.5 ad=37.12 as=37.12 pd=256.58 ps=256.58 ;* on-resistance small against the series resistor
xn80 drive1 true4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ;* 3 to 1 against the pMOS
xr80 drive1 phi1 vss sky130_fd_pr__res_high_po w=8 l=9.6 ;* about 440 ohm, at most 2.7 mA over 8 um
xp81 drive2 comp4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=128 l=0.5 ad=37.12 as=37.12 pd=256.58 ps=256.58 ;* as xp80
xn81 drive2 comp4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ;* as xn80
xr81 drive2 phi2 vss sky130_fd_pr__res_high_po w=8 l=9.6 ;* as xr80

* PHASE PARKING
* While the discharge block empties the pump, the flying capacitors pull both lines below vss
* through the series resistors (-0.34 V at ff_cold). A switch at the pump side of each resistor
* holds the line while en is low.
* The falling phi2 edge of the parking drags phi1 down through the pump, so the switches take en
* directly and close before the phase path has moved.
xp82 park en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ;* drives both park switches, off with en at vccd as in the input buffers
xn82 park en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn83 phi1 park vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ;* as the driver's nMOS, small against 440 ohm
xn84 phi2 park vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ;* as xn83
.ends clockgen
