switch inside a subcircuit
.subckt cell in out vss
xinner in mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xcap mid out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
xdut drive out 0 cell
