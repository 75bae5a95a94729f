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
set command [list signoff sim signoff/alcove_lift.toml regulation --corner $corner --samples 0 --at vdd=$vdd --at temp=$temp]
puts "running: [join $command]"
if {[catch {exec {*}$command 2>@1} output]} {
    puts $output
    puts stderr "make sim: the regulation bench failed"
    exit 1
}
# The ratings row adds its own 2.0 V run, so the run asked for is found by its supply and temperature.
set run ""
foreach folder [glob -nocomplain -type d [file join build signoff alcove_lift.sim.regulation spec regulation *]] {
    set handle [open [file join $folder run.sp]]
    set deck [read $handle]
    close $handle
    if {[regexp {\n\.param vdd=(\S+)} $deck -> run_vdd] && [regexp {\n\.temp (\S+)} $deck -> run_temp]
        && $run_vdd == $vdd && $run_temp == $temp} {
        set run $folder
    }
}
if {$run eq ""} {
    puts $output
    puts stderr "make sim: no run folder at $vdd V and $temp C"
    exit 1
}

# FIGURES
set handle [open [file join $run run.log]]
set log [read $handle]
close $handle
set labels {
    startup_us   {start-up to 7.0 V} us
    vout_min_v   {regulated minimum} V
    vout_max_v   {regulated maximum} V
    vout_avg_v   {regulated mean} V
    idd_ua       {supply current} uA
    discharge_us {discharge to 0.5 V} us
    residual_v   {highest pump node 20 us after disable} V
}
puts "\nregulation on transistors (schematic), $corner process, $vdd V, $temp C"
set missing 0
foreach {figure label unit} $labels {
    if {[regexp "\n$figure = (\\S+)" $log -> value]} {
        puts [format "  %-40s %10.3f %s" $label $value $unit]
    } else {
        puts [format "  %-40s %10s" $label "not measured"]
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
puts $handle "gnuplot [file rootname $png] vout_v xlabel 'time (s)' ylabel 'vout (V)' title 'vout, $process $vdd V $temp C, schematic'\nquit 0\n.endc\n.end"
close $handle
if {[catch {exec ngspice -b $deck 2>@1} plot_output] || ![file exists $png]} {
    puts stderr "make sim: no plot written ($plot_output)"
    exit 1
}
puts "\nplot: $png"
exit $missing
