reverse only waveforms
vout out 0 8.1
vgate gate 0 0
.tran 10n 1u
