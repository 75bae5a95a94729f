decision check: strobe stays low
vdd vdd 0 1.8

vstrobe xdut.strobe 0 pwl(0n 0)
vxtap xdut.xcomparator.xtap 0 pwl(0n 1.8)
vxref xdut.xcomparator.xref 0 pwl(0n 1.8)
vq xdut.xcomparator.q 0 pwl(0n 1.8 5n 1.8 6n 0)
vtoggle xdut.xclockgen.toggle 0 pwl(0n 0 160n 0 161n 1.8 175n 1.8 176n 0 410n 0
+ 411n 1.8 425n 1.8 426n 0 660n 0 661n 1.8 675n 1.8
+ 676n 0)
vphase xdut.xclockgen.phase 0 pwl(0n 0 162n 0 163n 1.8 412n 1.8 413n 0 662n 0
+ 663n 1.8)
ven_buf xdut.xclockgen.en_buf 0 pwl(0n 0 40n 0 41n 1.8)

.tran 0.1n 1000n 0 0.2n
