first run, v2 dips to -0.35 V
ven en 0 0
vv1 v1 0 1
vv2 v2 0 pwl(0 1 1u 1 1.1u -0.35 1.2u 1 2u 1)
vout out 0 0
.tran 10n 2u
