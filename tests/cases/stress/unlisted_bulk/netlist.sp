nfet in a p-well that the isolated well table lacks
xsw out gate src pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
