brief dip waveforms
vout out 0 3.0
vgate gate 0 0
vsrc src 0 pwl(0 0 1u 0 1.05u -0.45 1.1u 0 2u 0)
.tran 10n 2u
