model start-up measurement: known
vout vout 0 pwl(0 0 1.0025u 0 24.3025u 7.4)
