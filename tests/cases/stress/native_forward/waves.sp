native waveforms
vdrain drain 0 1.0
vgate gate 0 0
vsrc src 0 -0.25
.tran 10n 1u
