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

# DISCHARGE MEASUREMENT
# The control section of the discharge bench runs on node waveforms given as sources. Each case
# expects discharge_us and residual_v within 0.5%, or "none" where the figure must not be printed.
set handle [open [file join $root benches discharge.sp]]
set bench [read $handle]
close $handle
if {![regexp {\n(\.control\n.*?\n\.endc)\n} $bench -> measurement]} {
    check discharge/control_section 0 "no control section in benches/discharge.sp"
    set measurement ""
}
foreach case [lsort [glob -directory [file join $root tests cases discharge] -type d *]] {
    if {$measurement eq ""} { break }
    set name discharge/[file tail $case]
    set work [file join [pwd] build tests $name]
    file delete -force $work
    file mkdir $work
    set handle [open [file join $case waves.sp]]
    set waves [read $handle]
    close $handle
    set handle [open [file join $work run.sp] w]
    puts $handle "[string trimright $waves]\n$measurement\n.end"
    close $handle
    set expect [string trim [read [set handle [open [file join $case expect]]]]]
    close $handle

    cd $work
    catch {exec ngspice -b run.sp 2>@1} output
    cd $root
    set ok 1
    set got {}
    foreach figure {discharge_us residual_v} want $expect {
        set value none
        regexp -line "^$figure = (\\S+)\\s*$" $output -> value
        lappend got $value
        if {$want eq "none"} {
            if {$value ne "none"} { set ok 0 }
        } elseif {![string is double -strict $value] || abs($value - $want) > 0.005 * abs($want)} {
            set ok 0
        }
    }
    check $name $ok "expected $expect, got $got"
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
