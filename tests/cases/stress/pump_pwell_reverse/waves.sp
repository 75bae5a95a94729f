pump waveforms, the stage 1 p-well far below its deep n-well
vvdd vdd 0 -3.0
vv1 v1 0 0.5
vv2 v2 0 0.5
vv3 v3 0 0.5
vv4 v4 0 0.5
vv5 v5 0 0.5
vfly1 xdut.xpump.fly1 0 0.7
vfly2 xdut.xpump.fly2 0 0.7
vfly3 xdut.xpump.fly3 0 0.7
vfly4 xdut.xpump.fly4 0 0.7
vfly5 xdut.xpump.fly5 0 0.7
vfly6 xdut.xpump.fly6 0 0.7
vwell1 xdut.xpump.well1 0 1.0
vwell2 xdut.xpump.well2 0 1.0
vwell3 xdut.xpump.well3 0 1.0
vwell4 xdut.xpump.well4 0 1.0
vwell5 xdut.xpump.well5 0 1.0
vwell6 xdut.xpump.well6 0 1.0
.tran 10n 2u
