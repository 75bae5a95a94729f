source above n-well waveforms
vnw nw 0 3.0
vsrc src 0 3.4
vgate gate 0 3.0
vdrain drain 0 3.0
.tran 10n 1u
