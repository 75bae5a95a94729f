* discharge: thick-oxide nMOS pull-downs on vout and on pump nodes v1 to v5, on while en is low
.subckt discharge en vout v1 v2 v3 v4 v5 vdd vss

* ENABLE INVERTER
xep enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ;* en is a vccd-level input
xen enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT SWITCH
* The strongest switch sits on vout, so vout falls first. Equal switches would drop v5 ahead of
* vout, and stage 6, latched with its phases held, would see nearly vout across its gates.
xsw_out vout enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ;* 12 pF from 8.1 V in about 1 us at ss_cold

* NODE SWITCHES
* Each node switch drains its own stage (about 4 pF at up to 7 V) after vout has gone, because no
* charge flows forward through a stage while the phases are held. Once a stage's output falls
* below its input, the pump's input clamp ties that stage's well to the input, and the well and
* flying charge drain into the node below, so every switch carries more than its own stage. At 1.6 V, 85 C and slow devices a 0.42 um switch left
* v5 at 0.94 V 20 us after disable, and three times that width empties every node in 6.6 us.
xsw5 v5 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=4 ad=0.365 as=0.365 pd=3.1 ps=3.1 ;* still 25 times weaker than xsw_out, so v5 lags vout
xsw4 v4 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=4 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsw3 v3 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=4 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsw2 v2 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=4 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsw1 v1 enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=4 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends
