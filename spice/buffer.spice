* buffer: rail-to-rail class-AB unity-gain buffer, native nMOS and pMOS input pairs, folded-cascode summing stage with wide-swing mirror, pMOS output driven direct and nMOS output from a replica, Miller compensation, constant-gm bias with start-up
.subckt buffer test in out vdd vss

* TEST MODE INVERTERS
xtest_inv_p off test vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, test comes through 1 kOhm
xtest_inv_n off test vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum
xon_inv_p on off vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum
xon_inv_n on off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum

* CONSTANT-GM BIAS
xbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; pMOS unit, long for mirror matching
xbias_mirror nbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; pMOS unit
xbias_wide pbias nbias bias_source vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 8 nMOS units, sets the gm ratio
xbias_unit nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nMOS unit, 1 uA
xbias_res bias_source vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12 ; about 90 kOhm, 1.1 uA at tt
xbias_hold_p pbias on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum
xbias_hold_n nbias off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum

* START-UP
* The kick comes from vdd rather than from pbias, because Vtn + |Vtp| exceeds vdd at ss_cold
* and a device between pbias and nbias would then conduct the wrong way once the bias runs.
* Keep the sense near two units. A stronger sense or a stacked pull-down pins start at vdd, and the
* operating point then converges only through gmin or source stepping at ss_cold and ff_cold.
xstart_kick nbias start vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong, nbias up within 0.12 us of test entry
xstart_sense start pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; two pMOS units, 10% above the pull-down at ff_cold
xstart_pull start on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, 0.4 to 1.8 uA
xstart_hold start on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum

* CASCODE BIAS
xpcasc_diode pcasc pcasc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow, leaves 0.18 to 0.41 V across the top sources
xpcasc_sink pcasc nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; nMOS unit
xncasc_diode ncasc ncasc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow, leaves 0.15 to 0.29 V across the bottom sinks
xncasc_source ncasc pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; pMOS unit

* INPUT PAIRS
xtail_n tail_n nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; two nMOS units
xin_n fold_right in tail_n vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; weak inversion for gm, 40 um2 for offset
xfeedback_n fold_left out tail_n vss sky130_fd_pr__nfet_05v0_nvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches in_n
xtail_p tail_p pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; pMOS unit, the pair only acts near the bottom rail
xin_p sink_right in tail_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 20 um2 for offset
xfeedback_p sink_left out tail_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches in_p

* SUMMING STAGE
xtop_left fold_left pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; two pMOS units, long for offset
xtop_right fold_right pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; matches top_left
xcasc_p_left mirror pcasc fold_left vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; short, low source impedance
xcasc_p_right drive_p pcasc fold_right vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches casc_p_left
xcasc_n_left mirror ncasc sink_left vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; short, low source impedance
xcasc_n_right drive_p ncasc sink_right vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches casc_n_left
xbottom_left sink_left mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 64 um2 for offset
xbottom_right sink_right mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches bottom_left

* OUTPUT STAGE
* The nMOS output carries 8 x (reference - replica), so it falls as the pMOS output rises and the
* loop holds only one gate-source voltage. At tt the outputs rest at 29 uA (pMOS) and 17 uA (nMOS).
xout_p out drive_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; wide, so drive_p stays at 0.44 V or more, above the nMOS cascode
xreplica_p replica drive_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; out_p / 8
xreplica_diode replica replica vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fast mirror
xreplica_mirror drive_n replica vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches replica_diode
xreference_p drive_n pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=8 ad=27.84 as=27.84 pd=192.58 ps=192.58 ; 6 pMOS units, keeps out_n near 8 uA at ss_cold
xdrive_n_diode drive_n drive_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; out_n / 8
xout_n out drive_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; sinks up to 8 x reference_p
xhold_drive_p drive_p on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, keeps out_p off in standby
xhold_drive_n drive_n off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, keeps out_n off in standby

* COMPENSATION
xmiller_cap drive_p miller sky130_fd_pr__cap_mim_m3_1 w=36 l=36 ; 2.6 pF, bottom plate on the low-impedance side
xmiller_res miller out vss sky130_fd_pr__res_high_po_0p35 l=14 ; about 15 kOhm, puts the zero near crossover
.ends
