decision check: a 1.5 V split counts as resolved at 1.6 V
vdd vdd 0 1.6

vstrobe xdut.strobe 0 pwl(0n 0 100n 0 101n 1.6 125n 1.6 126n 0 350n 0
+ 351n 1.6 375n 1.6 376n 0 600n 0 601n 1.6 625n 1.6
+ 626n 0 850n 0 851n 1.6 875n 1.6 876n 0)
vxtap xdut.xcomparator.xtap 0 pwl(0n 1.6 105n 1.6 106n 0 126n 0 127n 1.6 605n 1.6
+ 606n 0.05 615n 0.05 616n 1.55 626n 1.55 627n 1.6 855n 1.6
+ 856n 0 876n 0 877n 1.6)
vxref xdut.xcomparator.xref 0 pwl(0n 1.6 355n 1.6 356n 0 376n 0 377n 1.6 605n 1.6
+ 606n 1.55 615n 1.55 616n 0.05 626n 0.05 627n 1.6)
vq xdut.xcomparator.q 0 pwl(0n 1.6 5n 1.6 6n 0 108n 0 109n 1.6 358n 1.6
+ 359n 0 608n 0 609n 1.6 617n 1.6 618n 0 858n 0
+ 859n 1.6)
vtoggle xdut.xclockgen.toggle 0 pwl(0n 0 160n 0 161n 1.6 175n 1.6 176n 0 410n 0
+ 411n 1.6 425n 1.6 426n 0 660n 0 661n 1.6 675n 1.6
+ 676n 0)
vphase xdut.xclockgen.phase 0 pwl(0n 0 162n 0 163n 1.6 412n 1.6 413n 0 662n 0
+ 663n 1.6)
ven_buf xdut.xclockgen.en_buf 0 pwl(0n 0 40n 0 41n 1.6)

.tran 0.1n 1000n 0 0.2n
