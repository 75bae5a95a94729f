unlisted p-well waveforms
vdrain drain 0 2.0
vgate gate 0 1.0
vsrc src 0 1.0
vpw pw 0 1.0
.tran 10n 1u
