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
# Each case holds a netlist, the waveforms of its nodes as sources (or a raw file, rawfile, taken
# as is), and the expected figure and device, or "fail" and an optional part of the message where
# the measurement must refuse its input. Further lines expect the largest forward bias and its
# junction ("forward 0.300 xsw"), well_forward_v ("well 0.300", or "well none" where it must
# not be printed) and the lowest node of the pump and discharge blocks with its raw file
# ("lowest -0.200 xdut.xpump.well1 stress.raw", or "lowest none none").
foreach case [lsort [glob -directory [file join $root tests cases stress] -type d *]] {
    set name stress/[file tail $case]
    set work [file join [pwd] build tests $name]
    file delete -force $work
    file mkdir $work
    file copy [file join $case netlist.sp] [file join $work run.sp]
    set expect [split [string trim [read [set handle [open [file join $case expect]]]]] \n]
    close $handle

    # waves.sp becomes stress.raw and waves_NAME.sp becomes NAME.raw. A first expect line
    # "raws A B" names the raw files that the measurement is given.
    foreach source [glob -nocomplain -directory $case waves*.sp] {
        set raw_name stress.raw
        regexp {^waves_(\w+)\.sp$} [file tail $source] -> raw_stem
        if {[file tail $source] ne "waves.sp"} { set raw_name $raw_stem.raw }
        set handle [open $source]
        set deck [read $handle]
        close $handle
        set handle [open [file join $work [file tail $source]] w]
        puts $handle "$deck\n.control\nset num_threads=1\nrun\nwrite $raw_name\n.endc\n.end"
        close $handle
        cd $work
        catch {exec ngspice -b [file tail $source] >& [file rootname [file tail $source]].log}
        cd $root
    }
    if {[file exists [file join $case rawfile]]} {
        file copy [file join $case rawfile] [file join $work stress.raw]
    }
    set raw_names {}
    if {[lindex $expect 0 0] eq "raws"} {
        set raw_names [lrange [lindex $expect 0] 1 end]
        set expect [lrange $expect 1 end]
    }

    set ::env(SIGNOFF_DIR) $work
    set status [catch {exec tclsh [file join $root tools stress.tcl] report {*}$raw_names 2>@1} output]
    set first [lindex $expect 0]
    if {[lindex $first 0] eq "fail"} {
        set reason [lrange $first 1 end]
        check $name [expr {$status != 0 && ($reason eq "" || [string first $reason $output] >= 0)}] \
            "accepted a bad input or refused it for another reason than '$reason': $output"
        continue
    }

    lassign $first want_pct want_device
    set got_pct ""
    set got_device ""
    regexp {stress_pct = (\S+)} $output -> got_pct
    regexp {highest is (\S+)} $output -> got_device
    set ok [expr {$status == 0 && $got_pct eq $want_pct && $got_device eq $want_device}]
    set detail "expected $want_pct% at $want_device, got '$got_pct' at '$got_device'"
    foreach line [lrange $expect 1 end] {
        switch -- [lindex $line 0] {
            forward {
                lassign $line - want_volts want_junction
                set got_volts ""
                set got_junction ""
                regexp {junction_forward_v = (\S+)} $output -> got_volts
                regexp {largest forward bias is (\S+)} $output -> got_junction
                set ok [expr {$ok && $got_volts eq $want_volts && $got_junction eq $want_junction}]
                append detail ", forward $want_volts V at $want_junction, got '$got_volts' at '$got_junction'"
            }
            well {
                set want_volts [lindex $line 1]
                set got_volts none
                regexp {well_forward_v = (\S+)} $output -> got_volts
                set ok [expr {$ok && $got_volts eq $want_volts}]
                append detail ", well_forward_v $want_volts, got $got_volts"
            }
            lowest {
                set want_volts [lindex $line 1]
                set want_node [join [lrange $line 2 end]]
                set got_volts none
                set got_node none
                regexp {lowest_node_v = (\S+)} $output -> got_volts
                regexp {lowest node is (\S+) in (\S+)} $output -> got_node got_raw
                if {$want_volts ne "none"} { append got_node " $got_raw" }
                set ok [expr {$ok && $got_volts eq $want_volts && $got_node eq $want_node}]
                append detail ", lowest node $want_volts V at $want_node, got $got_volts at $got_node"
            }
            default {
                set ok 0
                append detail ", unreadable expectation '$line'"
            }
        }
    }
    check $name $ok "$detail ($output)"
}

# DISCHARGE MEASUREMENT
# The discharge bench's own figures, run on node waveforms given as sources. Each case expects
# discharge_us and residual_v within 0.5%, or "none" where the figure must not be printed.
set handle [open [file join $root benches discharge.sp]]
set bench [read $handle]
close $handle
if {[regexp {\n(\* DISCHARGE FIGURES\n.*?\n)\* RE-ENABLE RUN\n} $bench -> figures]} {
    set measurement ".control\nset num_threads=1\ntran 50n 20.3u\n$figures.endc"
} else {
    check discharge/figures 0 "no discharge figures in benches/discharge.sp"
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

# SETTLED PUMP BOUND
# 2 f C (7 vdd - vout) / 6 at ss_hot is 4.78 uA, the figure that the pump bench's share rests on.
set status [catch {exec tclsh [file join $root tools settle.tcl] ideal 1.6 8.0 high} output]
check settle/ideal_ss_hot [expr {$status == 0 && abs($output - 4.7787) < 0.001}] "got '$output'"
set status [catch {exec tclsh [file join $root tools settle.tcl] ideal 2.0 8.0 low} output]
check settle/ideal_ff [expr {$status == 0 && abs($output - 7.0400) < 0.001}] "got '$output'"
set status [catch {exec tclsh [file join $root tools settle.tcl] nokit 2>@1} output]
check settle/unknown_corner [expr {$status != 0}] "accepted an unknown corner: $output"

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

# MAKE SIM PROGRESS
source [file join $root tools progress.tcl]

proc close_to {value want} {
    expr {[string is double -strict $value] && abs($value - $want) <= 1e-9 * abs($want)}
}

foreach {name text want} {
    micro       120.5u   1.205e-4
    unit        70us     7e-5
    mega        2meg     2e6
    milli       2m       2e-3
    exponent    1.0002E-05 1.0002e-5
    bare_unit   10s      10
} {
    set status [catch {spice_value $text} value]
    check progress/number_$name [expr {$status == 0 && [close_to $value $want]}] "'$text' read as $value, expected $want"
}
foreach {name text} {comma 1,2u empty {} suffix_only u} {
    check progress/number_$name [catch {spice_value $text}] "accepted '$text'"
}

set slow "tran 20n 6.5u\nlet half = 0.9\ntran 20n 4.5u"
set fast "tran 20n 4.5u\ntran 20n 6.5u"
foreach {name deck want} [list \
    regulation "* tran 1n 999u\n  tran \$step 120.5u\nwrite stress.raw" 1.205e-4 \
    latest_last $slow 6.5e-6 \
    latest_first $fast 6.5e-6 \
    netlist ".tran 1n 70u" 7e-5] {
    set status [catch {deck_end $deck} value]
    check progress/end_$name [expr {$status == 0 && [close_to $value $want]}] "read $value, expected $want"
}
foreach {name deck} {no_tran "write stress.raw" variable_end "tran 20n \$end"} {
    check progress/end_$name [catch {deck_end $deck}] "accepted a deck with no readable end"
}

foreach {name log want} {
    rising    "progress: 5e-06 s\nstartup_us = 1\nprogress: 2.5e-05 s\n"  2.5e-5
    restarted "progress: 2.5e-05 s\ndivider left its range\nprogress: 5e-06 s\n" 5e-6
} {
    set status [catch {log_progress $log} value]
    check progress/log_$name [expr {$status == 0 && [close_to $value $want]}] "read $value, expected $want"
}
check progress/log_none [expr {[log_progress "startup_us = 22.5\n"] eq ""}] "found progress in a log without any"
check progress/log_garbled [catch {log_progress "progress: 2.5x-05 s\n"}] "accepted a garbled progress line"

# A line still being written is left for the next look.
set work [file join [pwd] build tests progress]
file delete -force $work
file mkdir $work
set log [file join $work run.log]
set handle [open $log w]
puts -nonewline $handle "Error: no such node\nprogress: 5e-06 s\nprog"
close $handle
lassign [follow_log $log 0] offset reached
check progress/follow_first [expr {$offset == 38 && [close_to $reached 5e-6]}] "offset $offset, reached $reached"
set handle [open $log a]
puts -nonewline $handle "ress: 1e-05 s\nstartup_us = 22.5\n"
close $handle
lassign [follow_log $log $offset] offset reached
check progress/follow_split_line [expr {[close_to $reached 1e-5] && $offset == [file size $log]}] "offset $offset, reached $reached"
lassign [follow_log $log $offset] offset reached
check progress/follow_nothing_new [expr {$reached eq "" && $offset == [file size $log]}] "offset $offset, reached $reached"
check progress/follow_missing [expr {[follow_log [file join $work none.log] 0] eq {0 {}}}] "read a missing log"
set handle [open $log a]
puts $handle "progress: 1e-0x5 s"
close $handle
check progress/follow_garbled [catch {follow_log $log $offset}] "accepted a garbled progress line"

# DECISION CHECK
# Each case gives the named nets as sources, or a raw file of its own (raw.txt, because git
# ignores *.raw), or neither. The expect file names the prefix and then either the counts of a
# clean run, the events of a void run in order (kind and time in us, to within 1 ns), or "fail"
# with a word of the refusal.
foreach case [lsort [glob -directory [file join $root tests cases decisions] -type d *]] {
    set name decisions/[file tail $case]
    set work [file join [pwd] build tests $name]
    file delete -force $work
    file mkdir $work
    set expect [split [string trim [read [set handle [open [file join $case expect]]]]] \n]
    close $handle

    # waves.sp becomes stress.raw and waves_NAME.sp becomes NAME.raw.
    foreach source [glob -nocomplain -directory $case waves*.sp] {
        set raw_name stress.raw
        regexp {^waves_(\w+)\.sp$} [file tail $source] -> raw_stem
        if {[file tail $source] ne "waves.sp"} { set raw_name $raw_stem.raw }
        set handle [open $source]
        set deck [read $handle]
        close $handle
        set handle [open [file join $work [file tail $source]] w]
        puts $handle "$deck\n.control\nset num_threads=1\nrun\nwrite $raw_name\n.endc\n.end"
        close $handle
        cd $work
        catch {exec ngspice -b [file tail $source] >& [file rootname [file tail $source]].log}
        cd $root
    }
    if {[file exists [file join $case raw.txt]]} {
        file copy [file join $case raw.txt] [file join $work stress.raw]
    }

    # The prefix line may name the raw files to read after the prefix.
    if {[lindex $expect 0 0] ne "prefix"} {
        check $name 0 "the expect file does not begin with the prefix"
        continue
    }
    set prefix [lindex $expect 0 1]
    set ::env(SIGNOFF_DIR) $work
    set status [catch {exec tclsh [file join $root tools decisions.tcl] report $prefix {*}[lrange [lindex $expect 0] 2 end] 2>@1} output]
    set got_events [regexp -all -inline -line {^decisions: (\w+) at (\S+) us:} $output]
    set ok 0
    set want_events {}
    foreach line [lrange $expect 1 end] {
        switch -- [lindex $line 0] {
            checked {
                set ok [expr {$status == 0 && [regexp {^decisions: (\d+) strobe pulses and (\d+) windows checked, no event$} \
                    [string trim $output] -> pulses windows] && "$pulses $windows" eq [lrange $line 1 2]}]
            }
            fail {
                set ok [expr {$status != 0 && [llength $got_events] == 0 && [string first [lindex $line 1] $output] >= 0}]
            }
            event { lappend want_events [lrange $line 1 2] }
            default { set ok 0; set want_events {}; break }
        }
    }
    if {[llength $want_events] > 0} {
        set ok [expr {$status != 0 && [string match "*run void*" $output] && [llength $got_events] == 3 * [llength $want_events]}]
        foreach want $want_events {-> kind time} $got_events {
            if {!$ok} { break }
            lassign $want want_kind want_time
            set ok [expr {$kind eq $want_kind && [string is double -strict $time] && abs($time - $want_time) <= 0.001}]
        }
    }
    check $name $ok "expected [join [lrange $expect 1 end] {, }], got: $output"
}

# OTHER PARTS
# Each file under tests/parts adds its own cases through check, with $root set.
foreach part [lsort [glob -nocomplain -directory [file join $root tests parts] *.tcl]] {
    cd $root
    source $part
}
cd $root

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
