* discharge: thick-oxide nMOS pull-downs on vout and on pump nodes v1 to v5, on while en is low
.subckt discharge en vout v1 v2 v3 v4 v5 vdd vss

* ENABLE INVERTER
xep enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* en is a vccd-level input
xen enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT SWITCH
* Every node must fall at about the same rate, so that no stage is left with a large step in
* either direction. With v5 left behind, the stage 6 input clamp would see v5 across its gate; with
* vout left behind, the stage 6 switches would see vout across theirs. vout carries about three
* times the capacitance of a pump node, hence three times the switch.
xsw_out vout enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ;* 12.5 pF, three node switches

* NODE SWITCHES
* Equal switches on nodes of about 4 pF each, so the nodes fall together and keep their order.
xsw5 v5 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ;* one unit, the same L as xsw_out so the ratio holds at every corner
xsw4 v4 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3 v3 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2 v2 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1 v1 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
