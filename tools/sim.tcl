#!/usr/bin/env tclsh

# LIMITS
# Process corners map onto the locked corners, whose resistor and capacitor corners follow
# the transistors. Supply and temperature span the specification's range.
set processes {tt ss ff}
set vdd_range {1.6 2.0}
set temp_range {-40 85}

proc refuse {message} {
    global processes vdd_range temp_range
    puts stderr "make sim: $message"
    puts stderr "allowed: CORNER one of [join $processes {, }], VDD from [lindex $vdd_range 0] to [lindex $vdd_range 1] V, TEMP from [lindex $temp_range 0] to [lindex $temp_range 1] C"
    exit 2
}

proc in_range {value range} {
    expr {[string is double -strict $value] && $value >= [lindex $range 0] && $value <= [lindex $range 1]}
}

if {[llength $argv] != 3} { refuse "expected CORNER VDD TEMP" }
lassign $argv process vdd temp
if {$process ni $processes} { refuse "unknown corner '$process'" }
if {![in_range $vdd $vdd_range]} { refuse "supply '$vdd' is outside the specification" }
if {![in_range $temp $temp_range]} { refuse "temperature '$temp' is outside the specification" }

switch -- $process {
    tt { set corner tt }
    ss { set corner [expr {$temp < 27 ? "ss_cold" : "ss_hot"}] }
    ff { set corner [expr {$temp < 27 ? "ff_cold" : "ff_hot"}] }
}

# RUN
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tools progress.tcl]
set runs [file join build signoff alcove_lift.sim.regulation spec regulation]

# The ratings row adds its own 2.0 V run, so the run asked for is found by its supply and
# temperature. A folder older than this command is left over from an earlier run.
proc find_run {runs vdd temp newer} {
    foreach folder [glob -nocomplain -type d [file join $runs *]] {
        set path [file join $folder run.sp]
        if {![file exists $path] || [file mtime $path] < $newer} { continue }
        set handle [open $path]
        set deck [read $handle]
        close $handle
        if {[regexp {\n\.param vdd=(\S+)} $deck -> run_vdd] && [regexp {\n\.temp (\S+)} $deck -> run_temp]
            && $run_vdd == $vdd && $run_temp == $temp} {
            return [list $folder $deck]
        }
    }
    return {}
}

proc elapsed {seconds} {
    format "%d min %02d s" [expr {$seconds / 60}] [expr {$seconds % 60}]
}

fconfigure stdout -buffering line
set command [list signoff sim signoff/alcove_lift.toml regulation --corner $corner --samples 0 --at vdd=$vdd --at temp=$temp]
puts "running: [join $command]"
set started [clock seconds]
set pipe [open |[list {*}$command 2>@1] r]
fconfigure $pipe -blocking 0

# PROGRESS
# ngspice's own progress lines are switched off under signoff, so simulated time comes from
# "progress: TIME s" lines that a deck prints as its transient passes each mark. It is shown
# every 5 us against the end read from the run's own deck, and the wall time every minute
# while the deck has printed none.
set output ""
set run ""
set log_offset 0
set reached ""
set end ""
set shown 0.0
set quiet_until [expr {$started + 60}]
while {1} {
    append output [read $pipe]
    if {[eof $pipe]} { break }
    after 2000
    set now [clock seconds]
    if {$run eq ""} {
        set found [find_run $runs $vdd $temp $started]
        if {$found eq ""} { continue }
        lassign $found run deck
        if {[catch {deck_end $deck} end]} {
            puts "  run folder $run, end not read ($end)"
            set end ""
        } else {
            puts [format "  run folder %s, simulated end %.1f us" $run [expr {$end * 1e6}]]
        }
    }
    if {[catch {follow_log [file join $run run.log] $log_offset} followed]} {
        puts "  unreadable progress line in [file join $run run.log] ($followed)"
        set log_offset [file size [file join $run run.log]]
    } else {
        lassign $followed log_offset latest
        if {$latest ne ""} { set reached $latest }
    }
    if {$reached eq ""} {
        if {$now >= $quiet_until} {
            puts "  [elapsed [expr {$now - $started}]]: running, no progress printed by the deck yet"
            set quiet_until [expr {$now + 60}]
        }
        continue
    }
    if {$reached < $shown} {
        puts "  [elapsed [expr {$now - $started}]]: the deck started its run again with another step"
        set shown 0.0
    }
    if {$reached >= $shown + 5e-6} {
        set shown [expr {floor($reached / 5e-6) * 5e-6}]
        set line [format "  %s: simulated %.1f us" [elapsed [expr {$now - $started}]] [expr {$reached * 1e6}]]
        if {$end ne ""} { append line [format " of %.1f us (%.0f%%)" [expr {$end * 1e6}] [expr {100 * $reached / $end}]] }
        puts $line
        set quiet_until [expr {$now + 60}]
    }
}
fconfigure $pipe -blocking 1
if {[catch {close $pipe}]} {
    puts $output
    puts stderr "make sim: the regulation bench failed"
    exit 1
}
set found [find_run $runs $vdd $temp $started]
if {$found eq ""} {
    puts $output
    puts stderr "make sim: no run folder at $vdd V and $temp C"
    exit 1
}
set run [lindex $found 0]

# FIGURES
# The deck prints its own figures and the post scripts the ratings and junction figures.
set log ""
foreach name {run.log post.log} {
    if {[file exists [file join $run $name]]} {
        set handle [open [file join $run $name]]
        append log \n[read $handle]
        close $handle
    }
}
set labels {
    startup_us         {start-up to 7.0 V} us
    vout_min_v         {regulated minimum} V
    vout_max_v         {regulated maximum} V
    vout_avg_v         {regulated mean, settled} V
    settled_step_v     {output step per pump edge, settled} V
    settle_change_pct  {change of that step over the settled run} %
    idd_ua             {supply current, settled} uA
    discharge_us       {discharge to 0.5 V} us
    stress_pct         {highest device voltage against its rating} %
    junction_forward_v {largest junction forward bias} V
    well_forward_v     {largest p-well to deep n-well forward bias} V
    lowest_node_v      {lowest pump or discharge node} V
}
puts "\nregulation on transistors (extracted pump array, other blocks schematic), $corner process, $vdd V, $temp C"
set missing 0
foreach {figure label unit} $labels {
    if {[regexp "\n$figure = (\\S+)" $log -> value]} {
        puts [format "  %-44s %10.3f %s" $label $value $unit]
    } else {
        puts [format "  %-44s %10s" $label "not measured"]
        set missing 1
    }
}

# PLOT
# ngspice lower-cases the file name it is given.
set png [file join $root build sim [string tolower vout_${process}_${vdd}v_${temp}c.png]]
file mkdir [file dirname $png]
set deck [file join $run plot.cir]
set handle [open $deck w]
puts $handle "vout plot\nr_idle idle 0 1\n.control\nload [file join $run stress.raw]"
puts $handle "set gnuplot_terminal=png/quit\nlet vout_v = v(vout)\nsettype voltage vout_v"
puts $handle "gnuplot [file rootname $png] vout_v xlabel 'time (s)' ylabel 'vout (V)' title 'vout, $process $vdd V $temp C, extracted pump'\nquit 0\n.endc\n.end"
close $handle
if {[catch {exec ngspice -b $deck 2>@1} plot_output] || ![file exists $png]} {
    puts stderr "make sim: no plot written ($plot_output)"
    exit 1
}
puts "\nplot: $png"
exit $missing
