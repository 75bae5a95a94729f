buffer: test pin error and loop phase margin, divider tap at 7.5 V, 30 pF and 100 kOhm
.include spice/wires.spice

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vtest test_source 0 {vccd}
rtest test_source test 1k
vhigh vout 0 7.5 ac 1

* DIVIDER AND BUFFER
xdivider vout tap 0 divider
xdivider_wires vout tap 0 wires_divider
xbuffer test tap atest vdd 0 buffer
xbuffer_wires test tap atest vdd 0 wires_buffer

* PIN LOAD
cpin atest 0 30p
rpin atest 0 100k

* The operating point is solved once, inside the AC run, because at ss_cold it can need gmin or
* source stepping. Device operating data are kept after the AC run for the DC figures below.
.option keepopinfo

.control
set num_threads=1
save atest tap
ac dec 40 1k 100meg

* DC ERROR
* in_n and feedback_n share source and bulk, so their gate-source difference is atest minus tap.
* A solution with the bias stopped or the tap away from 1.2 V leaves error_mv unprinted.
let vgs_in = @m.xbuffer.xin_n.msky130_fd_pr__nfet_05v0_nvt[vgs]
let vgs_feedback = @m.xbuffer.xfeedback_n.msky130_fd_pr__nfet_05v0_nvt[vgs]
let tap_dc = vgs_in - @m.xbuffer.xin_n.msky130_fd_pr__nfet_05v0_nvt[vbs]
let bias_ua = 1e6 * @m.xbuffer.xbias_unit.msky130_fd_pr__nfet_g5v0d10v5[id]
let error_mv = 1000 * (vgs_feedback - vgs_in)
if (bias_ua gt 0.3) and (abs(tap_dc - 1.2) lt 0.05)
  echo "error_mv = $&error_mv"
else
  echo "operating point rejected: bias stopped or tap away from 1.2 V"
end

* LOOP GAIN
* The feedback path is inside the cell, so the loop cannot be cut here. For a unity-gain follower
* whose inputs see the same gain, the loop gain is T = H / (1 - H) with H = atest / tap, taken from
* the closed-loop response. A copy of the cell with its feedback gates cut by 1 MH and driven through
* 1 F agreed within 0.2 deg of margin and 3% of crossover at every corner.
let closed = v(atest) / v(tap)
let loop = closed / (1 - closed)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
let index = vector(length(gain_db))
let after = vecmin(index + 1e9 * (gain_db gt 0))
let before = after - 1
let fraction = gain_db[before] / (gain_db[before] - gain_db[after])
let phase_margin_deg = 180 + phase_deg[before] + fraction * (phase_deg[after] - phase_deg[before])
echo "phase_margin_deg = $&phase_margin_deg"

* loop gain for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_db phase_deg
.endc
.end
