alternating waveforms
va a 0 pwl(0 6 1u 6 1.1u 0 2u 0)
vb b 0 pwl(0 0 1u 0 1.1u 6 2u 6)
vgate gate 0 0
.tran 10n 2u
