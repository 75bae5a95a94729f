nfet whose higher terminal alternates under a low gate
xsw a gate b 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
