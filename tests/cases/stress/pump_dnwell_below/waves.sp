pump waveforms, the stage 1 deep n-well below the substrate
vvdd vdd 0 -0.3
vv1 v1 0 0.1
vv2 v2 0 0.1
vv3 v3 0 0.1
vv4 v4 0 0.1
vv5 v5 0 0.1
vfly1 xdut.xpump.fly1 0 -0.25
vfly2 xdut.xpump.fly2 0 0.4
vfly3 xdut.xpump.fly3 0 0.5
vfly4 xdut.xpump.fly4 0 0.6
vfly5 xdut.xpump.fly5 0 0.7
vfly6 xdut.xpump.fly6 0 0.8
vwell1 xdut.xpump.well1 0 -0.2
vwell2 xdut.xpump.well2 0 0.5
vwell3 xdut.xpump.well3 0 0.6
vwell4 xdut.xpump.well4 0 0.7
vwell5 xdut.xpump.well5 0 0.8
vwell6 xdut.xpump.well6 0 0.9
.tran 10n 2u
