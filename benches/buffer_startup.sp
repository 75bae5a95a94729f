buffer: start-up from zero bias at test entry, divider tap at 7.5 V, 30 pF and 100 kOhm
.include spice/wires.spice

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vtest test_source 0 pwl(0 0 2u 0 2.005u {vccd})
rtest test_source test 1k
vhigh vout 0 7.5

* DIVIDER AND BUFFER
xdivider vout tap 0 divider
xdivider_wires vout tap 0 wires_divider
xbuffer test tap atest vdd 0 buffer
xbuffer_wires test tap atest vdd 0 wires_buffer

* PIN LOAD
cpin atest 0 30p
rpin atest 0 100k

.control
set num_threads=1
save atest tap test

* The run reaches 55 us past test entry, so a pin that never settles reads above the specification's 50 us.
tran 50n 57u

* SETTLING
let error = abs(v(atest) - v(tap))
let half = vecmax(v(test)) / 2
let entry = vecmin(time + 1 * (v(test) lt half))
let last_out = vecmax(time * (error gt 0.02))
let settled = vecmin(time + 1 * (time le last_out))
let settle_us = 1e6 * (settled - entry)
echo "settle_us = $&settle_us"
.endc
.end
