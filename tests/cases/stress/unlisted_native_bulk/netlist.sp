native nfet in a p-well that the isolated well table lacks
xin drain gate src pw sky130_fd_pr__nfet_05v0_nvt w=2 l=1
