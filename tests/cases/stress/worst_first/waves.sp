two device waveforms
vtop top 0 4.8
vout out 0 2.0
.tran 10n 1u
