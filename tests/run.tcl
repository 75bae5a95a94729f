#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed {}

proc check {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        lappend failed $name
        puts "FAIL  $name: $detail"
    }
}

# STRESS MEASUREMENT
# Each case holds a netlist, the waveforms of its nodes as sources, and the expected figure and
# device, or "fail" where the measurement must refuse its input.
foreach case [lsort [glob -directory [file join $root tests cases stress] -type d *]] {
    set name stress/[file tail $case]
    set work [file join [pwd] build tests $name]
    file delete -force $work
    file mkdir $work
    file copy [file join $case netlist.sp] [file join $work run.sp]
    set expect [string trim [read [set handle [open [file join $case expect]]]]]
    close $handle

    if {[file exists [file join $case waves.sp]]} {
        set handle [open [file join $case waves.sp]]
        set deck [read $handle]
        close $handle
        set handle [open [file join $work waves.sp] w]
        puts $handle "$deck\n.control\nset num_threads=1\nrun\nwrite stress.raw\n.endc\n.end"
        close $handle
        cd $work
        catch {exec ngspice -b waves.sp >& waves.log}
        cd $root
    }

    set ::env(SIGNOFF_DIR) $work
    set status [catch {exec tclsh [file join $root tools stress.tcl] report 2>@1} output]
    if {$expect eq "fail"} {
        check $name [expr {$status != 0}] "accepted a bad input: $output"
        continue
    }
    lassign $expect want_pct want_device
    set got_pct ""
    set got_device ""
    regexp {stress_pct = (\S+)} $output -> got_pct
    regexp {highest is (\S+)} $output -> got_device
    check $name [expr {$status == 0 && $got_pct eq $want_pct && $got_device eq $want_device}] \
        "expected $want_pct% at $want_device, got '$got_pct' at '$got_device' ($output)"
}

# MAKE SIM ARGUMENTS
# A corner, supply or temperature outside the specification is refused before anything runs.
foreach {name arguments} {
    unknown_corner {nokit 1.8 27}
    supply_low {tt 1.5 27}
    supply_high {ss 2.05 27}
    temperature_low {ff 1.8 -41}
    temperature_high {tt 1.8 86}
    garbled_supply {tt 1,8 27}
} {
    set status [catch {exec tclsh [file join $root tools sim.tcl] {*}$arguments 2>@1} output]
    check sim/$name [expr {$status != 0 && [string match "*allowed:*" $output] && ![string match "*running:*" $output]}] $output
}

# SUMMARY
# A case listed in tests/misses is a known miss: it is printed and does not fail the run.
set known {}
if {[file exists [file join $root tests misses]]} {
    set handle [open [file join $root tests misses]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([^#\s]\S*)} $line -> case]} { lappend known $case }
    }
    close $handle
}
set unexpected {}
puts ""
foreach name $failed {
    if {$name in $known} {
        puts "known miss: $name"
    } else {
        lappend unexpected $name
    }
}
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $unexpected] > 0}]
