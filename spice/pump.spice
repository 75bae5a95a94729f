* pump: six cascaded Favrat stages, cross-coupled thick-oxide switches with well switches and bulk capacitor, each stage in its own deep n-well
.subckt pump phi1 phi2 vout v1 v2 v3 v4 v5 vdd vss

* The nMOS pair of each stage sits in a p-well tied to the stage input. The pMOS pair, the well
* switches and the deep n-well share one node, wellk, which the well switches connect to the higher
* flying node, the highest voltage in the stage. No p+ junction then forward biases into the well,
* and the well rides up with the stage. Branch a takes phi1 in odd stages and phi2 in even ones.

* The midpoints of the series MIM stacks (midka, midkb and well_midk) have no DC path. A testbench
* must set each to half its stack voltage by .ic, or the operating point fails.

* The well junctions carry no diode, because Magic's extraction of the drawn array gives no
* diode for a well junction and LVS needs a partner for every device. The extracted netlist holds
* each junction as a plain capacitor instead: about 40 fF from the deep n-well (wellk) to vss and
* 8 fF from the p-well (stage input) to wellk. A run on this schematic has neither, and no run
* shows a junction conducting. The kit's pw2dn diode is unusable here in any case: like every kit
* diode with series resistance it pulls its anode toward ground in ngspice, and with it in place
* the pump latched below ground at start-up.

* STAGE 1
xn1a fly1a fly1b vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* recharges the low flying node within the half period at ss_cold
xn1b fly1b fly1a vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* as xn1a
xp1a fly1a fly1b v1 well1 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ;* shortest L for the lowest Vtp, drawn as two 2.5 um devices, wide enough to hold the ss_cold current with the slowed phase edges
xp1b fly1b fly1a v1 well1 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ;* as xp1a
xw1a fly1a fly1b well1 well1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* well switch, charges only the well and bulk capacitor
xw1b fly1b fly1a well1 well1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* as xw1a
xv1 well1 v1 vdd well1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ;* input clamp, holds the well at the stage input while the output sits below it, drawn as two 4 um devices
xc1a1 fly1a phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* 1 pF unit, two make the 2 pF branch, at most 2 vdd across
xc1a2 fly1a phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc1b1 fly1b phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc1b2 fly1b phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xcw11 well_mid1 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* bulk capacitor, two units in series, 4.1 V each with the well at 8.2 V
xcw12 well1 well_mid1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* as xcw11

* STAGE 2
xn2a fly2a fly2b v1 v1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* as xn1a
xn2b fly2b fly2a v1 v1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* as xn1a
xp2a fly2a fly2b v2 well2 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ;* as xp1a
xp2b fly2b fly2a v2 well2 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ;* as xp1a
xw2a fly2a fly2b well2 well2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* as xw1a
xw2b fly2b fly2a well2 well2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* as xw1a
xv2 well2 v2 v1 well2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ;* as xv1
xc2a1 fly2a phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc2a2 fly2a phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc2b1 fly2b phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc2b2 fly2b phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xcw21 well_mid2 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* as xcw11
xcw22 well2 well_mid2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* as xcw11

* STAGE 3
* From stage 3 up the flying capacitor holds more than 4.5 V at 2.0 V supply, so each branch is
* two 4 pF stacks in series. The lower stack has its bottom plates on the phase line, the upper
* one on the midpoint, which keeps met3 off the flying node.
xn3a fly3a fly3b v2 v2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* as xn1a
xn3b fly3b fly3a v2 v2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* as xn1a
xp3a fly3a fly3b v3 well3 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ;* as xp1a
xp3b fly3b fly3a v3 well3 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ;* as xp1a
xw3a fly3a fly3b well3 well3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* as xw1a
xw3b fly3b fly3a well3 well3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* as xw1a
xv3 well3 v3 v2 well3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ;* as xv1
xc3a1 mid3a phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit, four make the 4 pF lower stack
xc3a2 mid3a phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc3a3 mid3a phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc3a4 mid3a phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc3a5 fly3a mid3a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit, four make the 4 pF upper stack
xc3a6 fly3a mid3a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc3a7 fly3a mid3a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc3a8 fly3a mid3a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc3b1 mid3b phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc3b2 mid3b phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc3b3 mid3b phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc3b4 mid3b phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc3b5 fly3b mid3b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc3b6 fly3b mid3b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc3b7 fly3b mid3b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc3b8 fly3b mid3b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xcw31 well_mid3 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* as xcw11
xcw32 well3 well_mid3 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* as xcw11

* STAGE 4
xn4a fly4a fly4b v3 v3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* as xn1a
xn4b fly4b fly4a v3 v3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* as xn1a
xp4a fly4a fly4b v4 well4 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ;* as xp1a
xp4b fly4b fly4a v4 well4 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ;* as xp1a
xw4a fly4a fly4b well4 well4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* as xw1a
xw4b fly4b fly4a well4 well4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* as xw1a
xv4 well4 v4 v3 well4 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ;* as xv1
xc4a1 mid4a phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc4a2 mid4a phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc4a3 mid4a phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc4a4 mid4a phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc4a5 fly4a mid4a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc4a6 fly4a mid4a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc4a7 fly4a mid4a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc4a8 fly4a mid4a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc4b1 mid4b phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc4b2 mid4b phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc4b3 mid4b phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc4b4 mid4b phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc4b5 fly4b mid4b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc4b6 fly4b mid4b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc4b7 fly4b mid4b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc4b8 fly4b mid4b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xcw41 well_mid4 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* as xcw11
xcw42 well4 well_mid4 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* as xcw11

* STAGE 5
xn5a fly5a fly5b v4 v4 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* as xn1a
xn5b fly5b fly5a v4 v4 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* as xn1a
xp5a fly5a fly5b v5 well5 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ;* as xp1a
xp5b fly5b fly5a v5 well5 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ;* as xp1a
xw5a fly5a fly5b well5 well5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* as xw1a
xw5b fly5b fly5a well5 well5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* as xw1a
xv5 well5 v5 v4 well5 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ;* as xv1
xc5a1 mid5a phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc5a2 mid5a phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc5a3 mid5a phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc5a4 mid5a phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc5a5 fly5a mid5a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc5a6 fly5a mid5a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc5a7 fly5a mid5a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc5a8 fly5a mid5a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc5b1 mid5b phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc5b2 mid5b phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc5b3 mid5b phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc5b4 mid5b phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc5b5 fly5b mid5b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc5b6 fly5b mid5b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc5b7 fly5b mid5b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc5b8 fly5b mid5b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xcw51 well_mid5 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* as xcw11
xcw52 well5 well_mid5 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* as xcw11

* STAGE 6
xn6a fly6a fly6b v5 v5 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* as xn1a
xn6b fly6b fly6a v5 v5 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* as xn1a
xp6a fly6a fly6b vout well6 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ;* as xp1a
xp6b fly6b fly6a vout well6 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ;* as xp1a
xw6a fly6a fly6b well6 well6 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* as xw1a
xw6b fly6b fly6a well6 well6 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* as xw1a
xv6 well6 vout v5 well6 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ;* as xv1
xc6a1 mid6a phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc6a2 mid6a phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc6a3 mid6a phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc6a4 mid6a phi2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc6a5 fly6a mid6a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc6a6 fly6a mid6a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc6a7 fly6a mid6a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc6a8 fly6a mid6a sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc6b1 mid6b phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc6b2 mid6b phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc6b3 mid6b phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc6b4 mid6b phi1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc6b5 fly6b mid6b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc6b6 fly6b mid6b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc6b7 fly6b mid6b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xc6b8 fly6b mid6b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* unit
xcw61 well_mid6 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* as xcw11
xcw62 well6 well_mid6 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* as xcw11
.ends
