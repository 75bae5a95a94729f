model trip measurement: trip_never
vccd vccd 0 1.8
vout vout_src 0 pwl(0 6.6 0.5u 6.6 20.5u 8.6)
rout vout_src vout 1k
vtrip trip 0 0
