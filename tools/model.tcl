#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools model_fit.tcl]

set running {}

# A failure also ends the runs still going, which were started here.
proc fail {message} {
    foreach process $::running { catch {exec kill $process} }
    puts stderr "model bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VCCD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set work $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set vccd $::env(SIGNOFF_VCCD)
foreach path [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)] {
    if {![file readable $path]} { fail "cannot read $path" }
}

# DECKS
# Each deck under model/ gets the corner's header and the bench's cells after its title line.
proc write_deck {name} {
    global root work
    set handle [open [file join $root model $name.sp]]
    set text [read $handle]
    close $handle
    set cut [string first \n $text]
    set includes ".include \"$::env(SIGNOFF_HEADER)\"\n.include \"$::env(SIGNOFF_NETLIST)\""
    set handle [open [file join $work $name.sp] w]
    puts -nonewline $handle "[string range $text 0 $cut]$includes\n[string range $text [expr {$cut + 1}] end]"
    close $handle
}

# An ngspice run fails on a non-zero exit or on any error line in its log.
proc check_log {name} {
    global work
    set text [model_fit::slurp [file join $work $name.log]]
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL|error:)|Timestep too small|simulation\(s\) aborted|no such vector} $line]} {
            fail "$name run: [string trim $line] (see [file join $work $name.log])"
        }
    }
    return $text
}

proc start {name} {
    global work
    write_deck $name
    cd $work
    set channel [open "|ngspice -b $name.sp >& $name.log" w]
    lappend ::running {*}[pid $channel]
    cd $::root
    return $channel
}

proc finish {name channel} {
    set processes [pid $channel]
    set status [catch {close $channel} message]
    foreach process $processes {
        set ::running [lsearch -all -inline -not -exact $::running $process]
    }
    if {$status} { fail "ngspice $name failed: $message" }
    check_log $name
}

# BLOCK RUNS
# The transistor start-up takes longest, so it runs beside the pump and trip runs, two at once.
set startup_run [start startup]
set pump_log [finish pump [start pump]]
set trip_log [finish trip [start trip]]

if {[catch {model_fit::parameters $vdd $pump_log $trip_log} parameters]} { fail $parameters }

# MODEL
set plusargs [list +vdd=$vdd +vccd=$vccd]
dict for {name value} $parameters { lappend plusargs +$name=$value }
set program [file join $work startup.vvp]
if {[catch {exec iverilog -g2012 -o $program [file join $root model alcove_lift.sv] [file join $root model startup_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $program {*}$plusargs 2>@1} output]} { fail "vvp: $output" }
if {[catch {model_fit::figure $output startup_us} model_us]} { fail "model: $model_us" }

# TRANSISTORS
# The start-up run is void if a latch or the toggle changed state without its input.
set startup_log [finish startup $startup_run]
if {[catch {exec tclsh [file join $root tools decisions.tcl] report xdut. startup.raw 2>@1} message]} {
    fail "transistor start-up: $message"
}
if {[catch {model_fit::figure $startup_log transistor_startup_us} transistor_us]} { fail "transistor start-up: $transistor_us" }
if {[catch {model_fit::error_pct $model_us $transistor_us} error_pct]} { fail $error_pct }

# FIGURES
puts [format "startup_us = %.4f" $model_us]
puts [format "transistor_startup_us = %.4f" $transistor_us]
puts [format "startup_error_pct = %.3f" $error_pct]
puts [format "stage_res_kohm = %.3f" [expr {[dict get $parameters stage_res] / 1e3}]]
puts [format "stage_gain = %.4f" [dict get $parameters stage_gain]]
puts [format "packet_max_pc = %.4f" [expr {[dict get $parameters packet_max] * 1e12}]]
puts [format "node_cap_pf = %.3f" [expr {[dict get $parameters node_cap] * 1e12}]]
puts [format "out_cap_pf = %.3f" [expr {[dict get $parameters out_cap] * 1e12}]]
puts [format "threshold_v = %.4f" [dict get $parameters threshold]]
puts [format "divider_res_mohm = %.3f" [expr {[dict get $parameters divider_res] / 1e6}]]
puts [format "divider_ratio = %.5f" [dict get $parameters divider_ratio]]
