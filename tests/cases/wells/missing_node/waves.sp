well forward case: missing_node
vdd vdd 0 1.8
* stage 4's well is absent, so the measurement must not report a figure
vv1 xdut.v1 0 3
vv2 xdut.v2 0 4
vv3 xdut.v3 0 5
vv4 xdut.v4 0 6
vv5 xdut.v5 0 7
vw1 xdut.xpump.well1 0 2.8
vw2 xdut.xpump.well2 0 4
vw3 xdut.xpump.well3 0 5
vw5 xdut.xpump.well5 0 7
vw6 xdut.xpump.well6 0 8
