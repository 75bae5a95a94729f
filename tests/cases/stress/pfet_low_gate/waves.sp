pfet waveforms
vout out 0 8.1
vgate gate 0 2.0
vdrain drain 0 7.9
.tran 10n 1u
