an instance with no nodes
xsw sky130_fd_pr__nfet_g5v0d10v5
