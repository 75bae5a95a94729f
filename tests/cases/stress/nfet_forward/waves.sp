source below substrate waveforms
vout out 0 5.0
vgate gate 0 0
vsrc src 0 -0.35
.tran 10n 1u
