model trip measurement: trip_missing_node
vccd vccd 0 1.8
vout vout_src 0 pwl(0 6.6 0.5u 6.6 20.5u 8.6)
rout vout_src vout 1k
vtrip trip_out 0 pwl(0 0 9.2067u 0 9.2087u 1.8)
rtrip trip_out 0 1k
