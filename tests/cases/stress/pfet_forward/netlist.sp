pfet with its source above its n-well
xp drain gate src nw sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
