source [file join $root tools model_fit.tcl]
set model_cases [file join $root tests cases model]

proc near {value want {tolerance 1e-3}} {
    expr {[string is double -strict $value] && abs($value - $want) <= $tolerance * abs($want)}
}

# PUMP FIT
# Voc 12.0 V and 720 kOhm at vdd 1.8 V: 120 kOhm and a gain of 0.9444 a stage.
foreach {name points} {
    high_first {9.5 3.47222e-6 8.5 4.86111e-6}
    low_first  {8.5 4.86111e-6 9.5 3.47222e-6}
} {
    set status [catch {model_fit::stages 1.8 {*}$points} result]
    lassign $result stage_res gain open_v
    check model/stages_$name [expr {$status == 0 && [near $stage_res 120000] && [near $gain 0.944444] && [near $open_v 12.0]}] \
        "got '$result'"
}
check model/stages_same_point [catch {model_fit::stages 1.8 8.5 4.8e-6 8.5 4.9e-6}] "fitted two points at one voltage"
check model/stages_rising [catch {model_fit::stages 1.8 9.5 5.0e-6 8.5 4.8e-6}] "fitted a current that rises with the output"
check model/stages_garbled [catch {model_fit::stages 1.8 9.5 3.4x-6 8.5 4.8e-6}] "fitted a garbled current"

# PACKET LIMIT AND MIM UNIT
check model/packet_known [expr {![catch {model_fit::packet 7.2e-6 7.4e-6} value] && [near $value 1.825e-12]}] "packet of 7.2 and 7.4 uA: $value"
check model/packet_negative [catch {model_fit::packet 7.2e-6 -7.4e-6}] "took a negative fill current"
check model/packet_garbled [catch {model_fit::packet 7.2e-6 nan}] "took nan"
check model/unit_known [expr {![catch {model_fit::unit_cap -1.12e-6} value] && [near $value 1.12e-12]}] "MIM unit at 1.12 uA: $value"
check model/unit_discharging [catch {model_fit::unit_cap 1.0e-6}] "took a discharging unit"

# START-UP ERROR
foreach {name model transistor} {model_slow 25.0 23.5 model_fast 22.0 23.5} {
    check model/error_$name [expr {![catch {model_fit::error_pct $model $transistor} value] && [near $value 6.38298]}] \
        "$model against $transistor us: $value"
}
check model/error_missing [catch {model_fit::error_pct "" 23.5}] "took a missing model figure"

# PARAMETERS FROM LOGS
# Each case holds a pump and a trip log, and expects the parameters or "fail".
foreach case [lsort [glob -directory $model_cases -type d fit_*]] {
    set name model/[file tail $case]
    set expect [string trim [model_fit::slurp [file join $case expect]]]
    set status [catch {
        model_fit::parameters 1.8 [model_fit::slurp [file join $case pump.log]] [model_fit::slurp [file join $case trip.log]]
    } got]
    if {$expect eq "fail"} {
        check $name [expr {$status != 0}] "accepted a bad log: $got"
        continue
    }
    set ok [expr {$status == 0}]
    if {$ok} {
        dict for {parameter want} $expect {
            if {![dict exists $got $parameter] || ![near [dict get $got $parameter] $want]} { set ok 0 }
        }
    }
    check $name $ok "expected $expect, got $got"
}
check model/fit_missing_log [catch {model_fit::slurp [file join $model_cases none pump.log]}] "read a missing log"

# NGSPICE MEASUREMENTS
# The trip deck's threshold section and the start-up deck's timing section, run on waveforms
# with known answers. A case that expects "none" must print no number.
proc deck_section {path first} {
    set text [model_fit::slurp $path]
    set start [string first $first $text]
    set end [string first ".endc" $text $start]
    if {$start < 0 || $end < 0} { return "" }
    string range $text $start [expr {$end - 1}]
}

foreach {prefix deck first figure run} {
    trip    trip.sp    "* THRESHOLD"     threshold_v            "tran 20n 21u"
    startup startup.sp "* START-UP TIME" transistor_startup_us  "tran 20n 30u"
} {
    set section [deck_section [file join $root model $deck] $first]
    if {$section eq ""} {
        check model/${prefix}_section 0 "no '$first' section in model/$deck"
        continue
    }
    foreach case [lsort [glob -directory $model_cases -type d ${prefix}_*]] {
        set name model/[file tail $case]
        set work [file join [pwd] build tests $name]
        file delete -force $work
        file mkdir $work
        set handle [open [file join $work run.sp] w]
        puts $handle "[string trimright [model_fit::slurp [file join $case waves.sp]]]\n.control\nset num_threads=1\n$run\n$section.endc\n.end"
        close $handle
        set expect [string trim [model_fit::slurp [file join $case expect]]]
        cd $work
        catch {exec ngspice -b run.sp 2>@1} output
        cd $root
        set value none
        regexp -line "^$figure = (\\S+)\\s*$" $output -> value
        if {$expect eq "none"} {
            check $name [expr {![string is double -strict $value]}] "printed $figure = $value"
        } else {
            check $name [near $value $expect 1e-4] "expected $expect, got '$value'"
        }
    }
}

# MODEL IN ICARUS
set work [file join [pwd] build tests model]
file delete -force $work
file mkdir $work
set model [file join $root model alcove_lift.sv]

proc simulate {program args} {
    if {[catch {exec vvp -n $program {*}$args 2>@1} output]} { return "failed: $output" }
    return $output
}

set startup [file join $work startup.vvp]
if {[catch {exec iverilog -g2012 -o $startup $model [file join $root model startup_tb.sv] 2>@1} message]} {
    check model/icarus_startup 0 $message
} else {
    set output [simulate $startup]
    set value none
    regexp -line {^startup_us = (\S+)$} $output -> value
    check model/icarus_defaults [expr {[string is double -strict $value] && $value > 15 && $value < 40}] \
        "defaults reached 7.0 V in '$value' us: $output"
    set output [simulate $startup +stage_res=abc]
    check model/icarus_garbled_parameter [string match "failed:*" $output] "ran with a garbled stage_res: $output"
    set output [simulate $startup +packet_max=1e-15 +limit=10]
    check model/icarus_never_reached [string match "failed:*" $output] "a starved pump reached 7.0 V: $output"
}

# Held at 9.0 V with 120 kOhm, 0.95 and 12.5 MOhm: (12.06 - 9.0) / 720 kOhm - 9.0 / 12.5 MOhm =
# 3.53 uA. Overlap and gap losses take 4 MHz times the lost charge. At 2.5 V a 1.5 pC packet
# limit gives 6.0 uA, less the divider's 0.2 uA.
set hold [file join $work hold.vvp]
if {[catch {exec iverilog -g2012 -o $hold $model [file join $model_cases hold_tb.sv] 2>@1} message]} {
    check model/icarus_hold 0 $message
} else {
    set fixed {+stage_res=120e3 +stage_gain=0.95 +divider_res=12.5e6}
    foreach {name extra want} {
        linear       {+hold_v=9.0}                                       3.53
        overlap      {+hold_v=9.0 +overlap_ns=2 +edge_loss_overlap=1e-13} 2.73
        gap          {+hold_v=9.0 +overlap_ns=-3 +edge_loss_gap=5e-14}    2.93
        overlap_only {+hold_v=9.0 +overlap_ns=2 +edge_loss_gap=1e-13}     3.53
        gap_only     {+hold_v=9.0 +overlap_ns=-3 +edge_loss_overlap=1e-13} 3.53
        limited      {+hold_v=2.5 +packet_max=1.5e-12}                   5.80
    } {
        set output [simulate $hold {*}$fixed {*}$extra]
        set value none
        regexp -line {^delivered_ua = (\S+)$} $output -> value
        check model/hold_$name [near $value $want 2e-3] "expected $want uA, got '$value'"
    }
}

# Regulated band around the threshold, the buffered tap in test mode, and the discharge
set cycle [file join $work cycle.vvp]
if {[catch {exec iverilog -g2012 -o $cycle $model [file join $model_cases cycle_tb.sv] 2>@1} message]} {
    check model/icarus_cycle 0 $message
} else {
    set output [simulate $cycle +threshold=7.3]
    set ok [regexp -line {^regulated (\S+) (\S+) trips (\d+) atest_error (\S+)$} $output -> lowest highest trips atest_error]
    check model/cycle_regulated [expr {$ok && $lowest > 7.1 && $highest < 7.6 && $trips > 5}] $output
    check model/cycle_atest [expr {$ok && abs($atest_error) < 1e-6}] $output
    set ok [regexp -line {^disabled (\S+) trip (\S+)$} $output -> node_max trip]
    check model/cycle_disabled [expr {$ok && $node_max < 0.5 && $trip eq "0"}] $output
}
