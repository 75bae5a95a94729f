two forward biases, the larger listed first
xp drain gate src nw sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xn out 0 low 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
