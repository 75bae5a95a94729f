pump of five stages, one fewer than the isolated well table
.subckt pump v1 v2 v3 v4 v5 vdd vss
xn1 fly1 vdd vdd vdd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xp1 fly1 fly1 fly1 well1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xn2 fly2 v1 v1 v1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xp2 fly2 fly2 fly2 well2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xn3 fly3 v2 v2 v2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xp3 fly3 fly3 fly3 well3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xn4 fly4 v3 v3 v3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xp4 fly4 fly4 fly4 well4 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
xn5 fly5 v4 v4 v4 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xp5 fly5 fly5 fly5 well5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
.ends
.subckt top v1 v2 v3 v4 v5 vdd vss
xpump v1 v2 v3 v4 v5 vdd vss pump
.ends
xdut v1 v2 v3 v4 v5 vdd 0 top
