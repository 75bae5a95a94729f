nested waveforms
vdrive drive 0 3.0
vout out 0 0
vmid xdut.mid 0 4.0
.tran 10n 1u
