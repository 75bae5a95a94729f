unlisted p-well waveforms
vout out 0 3.0
vgate gate 0 0
vsrc src 0 1.0
vpw pw 0 1.0
.tran 10n 1u
