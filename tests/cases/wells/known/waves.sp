well forward case: known
vdd vdd 0 1.8
* stage 3's well dips 0.25 V under v2 for 1 us, every other well stays 1 V above its p-well
vv1 xdut.v1 0 3
vv2 xdut.v2 0 4
vv3 xdut.v3 0 5
vv4 xdut.v4 0 6
vv5 xdut.v5 0 7
vw1 xdut.xpump.well1 0 2.8
vw2 xdut.xpump.well2 0 4
vw3 xdut.xpump.well3 0 pwl(0 5 2u 5 2.1u 3.75 3u 3.75 3.1u 5)
vw4 xdut.xpump.well4 0 6
vw5 xdut.xpump.well5 0 7
vw6 xdut.xpump.well6 0 8
