decision check: the settled run of a two-run bench, clean
vdd vdd 0 1.8

vstrobe xdut.strobe 0 pwl(0n 0 100n 0 101n 1.8 125n 1.8 126n 0 350n 0
+ 351n 1.8 375n 1.8 376n 0 600n 0 601n 1.8 625n 1.8
+ 626n 0 850n 0 851n 1.8 875n 1.8 876n 0)
vxtap xdut.xcomparator.xtap 0 pwl(0n 1.8 105n 1.8 106n 0 126n 0 127n 1.8 605n 1.8
+ 606n 0 626n 0 627n 1.8 855n 1.8 856n 0 876n 0
+ 877n 1.8)
vxref xdut.xcomparator.xref 0 pwl(0n 1.8 355n 1.8 356n 0 376n 0 377n 1.8)
vq xdut.xcomparator.q 0 pwl(0n 1.8 5n 1.8 6n 0 108n 0 109n 1.8 358n 1.8
+ 359n 0 608n 0 609n 1.8)
vtoggle xdut.xclockgen.toggle 0 pwl(0n 0 160n 0 161n 1.8 175n 1.8 176n 0 410n 0
+ 411n 1.8 425n 1.8 426n 0 660n 0 661n 1.8 675n 1.8
+ 676n 0)
vphase xdut.xclockgen.phase 0 pwl(0n 0 162n 0 163n 1.8 412n 1.8 413n 0 662n 0
+ 663n 1.8)
ven_buf xdut.xclockgen.en_buf 0 pwl(0n 0 40n 0 41n 1.8)

.tran 0.1n 1000n 0 0.2n
