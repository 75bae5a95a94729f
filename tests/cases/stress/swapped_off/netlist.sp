off nfet, drain and source swapped
xsw 0 gate out 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
