two devices, the worst listed first
xsw out 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xcap top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
