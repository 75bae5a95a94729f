two device waveforms
vtop top 0 2.5
vout out 0 9.45
.tran 10n 1u
