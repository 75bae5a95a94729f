discharge measurement: v5, the last node read, is left at 0.42 V and is the highest
vout vout 0 pwl(0 8.1 0.2025u 8.1 0.4025u 0)
v1 v1 0 pwl(0 2.9 1u 0.01)
v2 v2 0 pwl(0 3.9 1u 0.02)
v3 v3 0 pwl(0 4.9 1u 0.03)
v4 v4 0 pwl(0 6 1u 0.04)
v5 v5 0 pwl(0 7 15u 0.42)
