well forward case: worst_last
vdd vdd 0 1.8
* stage 1 forward by 0.1 V, stage 6 by 0.4 V, the larger one last in the list
vv1 xdut.v1 0 3
vv2 xdut.v2 0 4
vv3 xdut.v3 0 5
vv4 xdut.v4 0 6
vv5 xdut.v5 0 7
vw1 xdut.xpump.well1 0 pwl(0 2.8 1u 2.8 1.1u 1.7 2u 1.7 2.1u 2.8)
vw2 xdut.xpump.well2 0 4
vw3 xdut.xpump.well3 0 5
vw4 xdut.xpump.well4 0 6
vw5 xdut.xpump.well5 0 7
vw6 xdut.xpump.well6 0 pwl(0 8 4u 8 4.1u 6.6 5u 6.6 5.1u 8)
