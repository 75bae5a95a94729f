off nfet with its source on its bulk
xsw out gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
