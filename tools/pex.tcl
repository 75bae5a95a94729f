#!/usr/bin/env tclsh

# make pex: the pump and regulation benches at one corner, once on the extracted pump array and
# once on the schematic, with each figure printed beside its schematic value.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set corners {tt ss_cold ss_hot ff_cold ff_hot}

proc fail {message} {
    puts stderr "make pex: $message"
    exit 1
}

proc figures {log_path} {
    if {![file readable $log_path]} { fail "no log at $log_path" }
    set handle [open $log_path]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

if {[llength $argv] != 1 || [lindex $argv 0] ni $corners} {
    puts stderr "usage: make pex CORNER=name, with a name from: [join $corners {, }]"
    exit 2
}
set corner [lindex $argv 0]
if {![file exists build/layout/pump.gds]} { fail "no drawn pump (build/layout/pump.gds), run make layout first" }

# RUNS
# The four runs go in parallel, one ngspice thread each.
set jobs {}
foreach bench {pump regulation} {
    foreach view {extracted schematic} {
        set out [file join build pex $corner $bench $view]
        file delete -force $out
        file mkdir $out
        set command [list signoff sim signoff/alcove_lift.toml $bench --corner $corner --samples 0 --out $out]
        if {$view eq "schematic"} { lappend command --schematic }
        puts "running: [join $command]"
        set channel [open "|[join $command] 2>@1" r]
        fconfigure $channel -blocking 1
        dict set jobs "$bench $view" $channel
    }
}
dict for {key channel} $jobs {
    set output [read $channel]
    if {[catch {close $channel}]} {
        # signoff sim exits non-zero when a row is missed, which is reported below.
        if {![string match "*row *" $output]} { fail "$key failed: $output" }
    }
}

# TABLE
set shown {
    pump {iout_ua iout_low_ua}
    regulation {startup_us vout_min_v vout_max_v vout_avg_v idd_ua discharge_us residual_v well_forward_v stress_pct}
}
puts [format "\n%-26s %14s %14s %9s" "figure ($corner)" schematic extracted change]
foreach bench {pump regulation} {
    foreach view {schematic extracted} {
        set folder [file join build pex $corner $bench $view spec $bench $corner]
        set $view [figures [file join $folder run.log]]
        if {[file exists [file join $folder post.log]]} {
            set $view [dict merge [set $view] [figures [file join $folder post.log]]]
        }
    }
    foreach name [dict get $shown $bench] {
        if {![dict exists $schematic $name] || ![dict exists $extracted $name]} { fail "$bench.$name is missing from a run" }
        set value [dict get $extracted $name]
        set before [dict get $schematic $name]
        set change [expr {$before == 0 ? "" : [format "%+.1f%%" [expr {100.0 * ($value - $before) / abs($before)}]]}]
        puts [format "%-26s %14.6g %14.6g %9s" $bench.$name $before $value $change]
    }
}
