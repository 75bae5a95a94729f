native nfet with its source below the substrate
xin drain gate src 0 sky130_fd_pr__nfet_05v0_nvt w=2 l=1
