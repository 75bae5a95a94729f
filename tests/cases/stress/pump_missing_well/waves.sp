pump waveforms without the stage 4 deep n-well
vvdd vdd 0 2
vv1 v1 0 3
vv2 v2 0 4
vv3 v3 0 5
vv4 v4 0 6
vv5 v5 0 7
vfly1 xdut.xpump.fly1 0 2.5
vfly2 xdut.xpump.fly2 0 3.5
vfly3 xdut.xpump.fly3 0 4.5
vfly4 xdut.xpump.fly4 0 5.5
vfly5 xdut.xpump.fly5 0 6.5
vfly6 xdut.xpump.fly6 0 7.5
vwell1 xdut.xpump.well1 0 3
vwell2 xdut.xpump.well2 0 4
vwell3 xdut.xpump.well3 0 5
vwell5 xdut.xpump.well5 0 7
vwell6 xdut.xpump.well6 0 8
.tran 10n 2u
