decision check: the second window reaches 0.95 V only, below half of 2.0 V
vdd vdd 0 2

vstrobe xdut.strobe 0 pwl(0n 0 100n 0 101n 2 125n 2 126n 0 350n 0
+ 351n 2 375n 2 376n 0 600n 0 601n 2 625n 2
+ 626n 0 850n 0 851n 2 875n 2 876n 0)
vxtap xdut.xcomparator.xtap 0 pwl(0n 2 105n 2 106n 0 126n 0 127n 2 605n 2
+ 606n 0 626n 0 627n 2 855n 2 856n 0 876n 0
+ 877n 2)
vxref xdut.xcomparator.xref 0 pwl(0n 2 355n 2 356n 0 376n 0 377n 2)
vq xdut.xcomparator.q 0 pwl(0n 2 5n 2 6n 0 108n 0 109n 2 358n 2
+ 359n 0 608n 0 609n 2)
vtoggle xdut.xclockgen.toggle 0 pwl(0n 0 160n 0 161n 2 175n 2 176n 0 410n 0
+ 411n 0.95 425n 0.95 426n 0 660n 0 661n 2 675n 2
+ 676n 0)
vphase xdut.xclockgen.phase 0 pwl(0n 0 162n 0 163n 2 412n 2 413n 0 662n 0
+ 663n 2)
ven_buf xdut.xclockgen.en_buf 0 pwl(0n 0 40n 0 41n 2)

.tran 0.1n 1000n 0 0.2n
