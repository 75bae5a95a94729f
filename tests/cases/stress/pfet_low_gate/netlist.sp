pfet with its source on the output and its gate low
xp drain gate out out sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
