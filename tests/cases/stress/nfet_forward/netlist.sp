nfet with its source below the substrate
xsw out gate src 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
