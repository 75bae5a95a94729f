source [file join $root tools logic_reports.tcl]

set logic_cases [file join $root tests cases logic]

proc case_text {name} {
    return [read_text [file join $::logic_cases $name]]
}

proc near {value want} {
    expr {[string is double -strict $value] && abs($value - $want) < 1e-6}
}

# FLOW SLACK
foreach {name file setup hold} {
    known       slack_known.rpt       9.261  0.155
    worst_first slack_worst_first.rpt 2.5    0.12
    worst_last  slack_worst_last.rpt  2.5    0.12
    violated    slack_violated.rpt    -0.42  -0.035
} {
    set status [catch {corner_slacks [case_text $file] {slow fast}} result]
    check logic/slack_$name [expr {$status == 0 && [near [dict get $result setup] $setup]
        && [near [dict get $result hold] $hold]}] "expected setup $setup and hold $hold, got $result"
}

set result [corner_slacks [case_text slack_known.rpt] {slow fast}]
check logic/slack_per_corner [expr {[near [dict get $result setup_slow] 9.261]
    && [near [dict get $result setup_fast] 9.807] && [near [dict get $result hold_slow] 0.641]
    && [near [dict get $result hold_fast] 0.155]}] "got $result"

foreach {name file} {
    missing_corner slack_missing_corner.rpt
    garbled        slack_garbled.rpt
    sign           slack_sign.rpt
    no_paths       slack_no_paths.rpt
    wrong_corner   slack_wrong_corner.rpt
    empty          drc_clean.rpt
} {
    check logic/slack_$name [catch {corner_slacks [case_text $file] {slow fast}} result] \
        "accepted $file: $result"
}

# ROUTING DRC AND ANTENNAS
foreach {name command file want} {
    drc_known      route_drc_count drc_known.rpt     3
    drc_clean      route_drc_count drc_clean.rpt     0
    antenna_known  antenna_count   antenna_known.rpt 2
    antenna_clean  antenna_count   antenna_clean.rpt 0
} {
    set status [catch {$command [case_text $file]} result]
    check logic/$name [expr {$status == 0 && $result == $want}] "expected $want, got $result"
}
foreach {name command file} {
    drc_garbled        route_drc_count drc_garbled.rpt
    drc_other_report   route_drc_count antenna_known.rpt
    antenna_garbled    antenna_count   antenna_garbled.rpt
    antenna_unviolated antenna_count   antenna_unviolated.rpt
    antenna_other      antenna_count   drc_known.rpt
} {
    check logic/$name [catch {$command [case_text $file]} result] "accepted $file: $result"
}

# DERATES
check logic/derate_known [expr {![catch {derates_present [case_text derate_known.sdc]}]}] \
    "refused the flow's own SDC"
foreach {name file} {
    derate_no_late      derate_no_late.sdc
    derate_small        derate_small.sdc
    derate_no_early_net derate_no_early_net.sdc
} {
    check logic/$name [catch {derates_present [case_text $file]}] "accepted $file"
}

# FLOW FIGURES
set status [catch {flow_figures [file join $logic_cases slack_known.rpt] [file join $logic_cases drc_known.rpt] \
    [file join $logic_cases antenna_known.rpt] [file join $logic_cases derate_known.sdc]} result]
check logic/flow_known [expr {$status == 0 && [near [dict get $result setup_slack_ns] 9.261]
    && [near [dict get $result hold_slack_ns] 0.155] && [dict get $result violations] == 5}] \
    "got $result"
check logic/flow_missing_report [catch {flow_figures [file join $logic_cases slack_known.rpt] \
    [file join $logic_cases drc_known.rpt] [file join $logic_cases none.log] [file join $logic_cases derate_known.sdc]}] \
    "accepted a missing antenna report"

# SELFTEST SUMMARY
foreach {name file failures unknown} {
    clean  selftest_clean.log  0 0
    failed selftest_failed.log 2 3
} {
    set status [catch {selftest_summary [case_text $file]} result]
    check logic/selftest_$name [expr {$status == 0 && [dict get $result cases] == 19
        && [dict get $result failures] == $failures && [dict get $result unknown_outputs] == $unknown}] \
        "expected $failures failures and $unknown unknown outputs, got $result"
}
foreach {name file} {
    truncated selftest_truncated.log
    no_totals selftest_missing.log
    garbled   selftest_garbled.log
    error     selftest_error.log
    empty     drc_clean.rpt
} {
    check logic/selftest_$name [catch {selftest_summary [case_text $file]} result] "accepted $file: $result"
}
check logic/selftest_missing_log [catch {case_text none.log}] "read a missing log"
