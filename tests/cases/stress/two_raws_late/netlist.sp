discharge switches and one switch outside the watched blocks
.subckt discharge en v1 v2 vss
xsw1 v1 en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xsw2 v2 en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
xdis en v1 v2 0 discharge
xclk out en 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
