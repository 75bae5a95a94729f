discharge waveforms, v1 dips to -0.4 V and v2 to -0.2 V mid-run, a node outside to -1 V
ven en 0 0
vv1 v1 0 pwl(0 1 1u 1 1.1u -0.4 1.2u 1 2u 1)
vv2 v2 0 pwl(0 1 1.5u 1 1.6u -0.2 1.7u 1 2u 1)
vout out 0 pwl(0 0 0.5u -1.0 0.6u 0 2u 0)
.tran 10n 2u
