a device the ratings do not know
xq out gate 0 0 sky130_fd_pr__nfet_unrated w=1 l=0.5
