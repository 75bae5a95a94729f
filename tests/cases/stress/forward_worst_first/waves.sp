two forward bias waveforms
vnw nw 0 2.0
vsrc src 0 2.0
vgate gate 0 2.0
vdrain drain 0 2.45
vout out 0 1.0
vlow low 0 -0.15
.tran 10n 1u
