#!/usr/bin/env tclsh

# usage: tclsh tools/plots.tcl RUNS
# RUNS is the spec folder of a whole `signoff run` on signoff/alcove_lift.toml. Every plot is
# redrawn from the runs it names, and a missing run stops the script.

set root [file normalize [file join [file dirname [info script]] ..]]
set corners {tt ss_cold ss_hot ff_cold ff_hot}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { fail "missing $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Draws one PNG under doc/plots, HEIGHT pixels high, from the gnuplot commands in SCRIPT.
proc draw {name height script} {
    global plots
    set prologue "set terminal pngcairo size 900,$height font ',10' noenhanced\nset output '[file join $plots $name]'\nset grid\n"
    if {[catch {exec gnuplot << "$prologue$script" 2>@1} output]} { fail "gnuplot: $output" }
}

if {[llength $argv] != 1} { fail "usage: tclsh tools/plots.tcl RUNS" }
set runs [file normalize [lindex $argv 0]]
if {![file isdirectory $runs]} { fail "no run folder $runs" }
set plots [file join $root doc plots]
set work [file join $root build plots]
file delete -force $work
file mkdir $work $plots

# VOUT START-UP
# vout is written from each corner's regulation raw file, every 20 ns.
set curves {}
foreach corner $corners {
    set raw [file join $runs regulation $corner stress.raw]
    if {![file readable $raw]} { fail "missing $raw" }
    set data [file join $work vout_$corner.txt]
    spit [file join $work vout_$corner.cir] "vout $corner\nr_idle idle 0 1\n.control\nload $raw\nlinearize v(vout)\nset wr_singlescale\nwrdata $data v(vout)\nquit 0\n.endc\n.end\n"
    if {[catch {exec ngspice -b [file join $work vout_$corner.cir] 2>@1} output] || ![file exists $data]} {
        fail "vout of $corner not read: $output"
    }
    lappend curves "'$data' using (\$1*1e6):2 with lines title '$corner'"
}
draw vout_corners.png 500 "set xlabel 'time (us)'
set ylabel 'vout (V)'
set xrange \[0:50\]
set key bottom right
set title 'vout at the five corners, regulation bench cold run, extracted pump'
plot [join $curves {, }]"

# CROSSING FRACTIONS
# One point a seed and temperature, from the sampled runs of the crossing bench.
set rows {}
foreach folder [lsort -dictionary [glob -nocomplain -type d [file join $runs crossing *_sample_*]]] {
    if {![regexp {temp_(-?[0-9]+)_.*_sample_([0-9]+)$} [file tail $folder] -> temp seed]} { continue }
    set log [slurp [file join $folder run.log]]
    if {![regexp {\nrise_frac = (\S+)} $log -> rise] || ![regexp {\nfall_frac = (\S+)} $log -> fall]} {
        fail "no crossing figures in $folder"
    }
    lappend rows "$temp $seed $rise $fall"
}
if {[llength $rows] != 400} { fail "expected 400 sampled crossing runs, found [llength $rows]" }
foreach temp {-40 85} {
    set lines {}
    foreach row $rows {
        if {[lindex $row 0] == $temp} { lappend lines [lrange $row 1 end] }
    }
    spit [file join $work crossing_$temp.txt] [join [lsort -integer -index 0 $lines] \n]\n
}
draw crossing_seeds.png 500 "set xlabel 'mismatch seed'
set ylabel 'crossing (share of vdd)'
set yrange \[0.25:0.75\]
set key outside right
set title 'Crossing points over 200 seeds at 1.6 V, extracted pump'
plot 0.3 with lines lc 'black' dt 2 title 'limits', 0.7 with lines lc 'black' dt 2 notitle, \\
    '[file join $work crossing_-40.txt]' using 1:2 with points pt 7 ps 0.4 title 'rising, -40 C', \\
    '[file join $work crossing_-40.txt]' using 1:3 with points pt 6 ps 0.4 title 'falling, -40 C', \\
    '[file join $work crossing_85.txt]' using 1:2 with points pt 5 ps 0.4 title 'rising, 85 C', \\
    '[file join $work crossing_85.txt]' using 1:3 with points pt 4 ps 0.4 title 'falling, 85 C'"

# BUFFER LOOP GAIN
set gain {}
set phase {}
foreach corner $corners {
    set data [file join $runs buffer $corner loop_gain.txt]
    if {![file readable $data]} { fail "missing $data" }
    lappend gain "'$data' using 1:2 every ::1 with lines title '$corner'"
    lappend phase "'$data' using 1:3 every ::1 with lines title '$corner'"
}
draw buffer_loop.png 700 "set multiplot layout 2,1 title 'Test buffer loop gain, 30 pF and 100 kOhm, schematic'
set logscale x
set xrange \[1e3:1e8\]
set format x '%.0e'
set ylabel 'gain (dB)'
set key top right
plot [join $gain {, }]
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
plot [join $phase {, }]
unset multiplot"

# PUMP CURRENT AGAINST OUTPUT
# Curves from the model in held-output mode with each corner's fitted parameters, read from
# that corner's model bench; points from the pump bench at 8.0 and 2.5 V on the extracted pump.
set supplies {tt 1.8 ss_cold 1.6 ss_hot 1.6 ff_cold 2.0 ff_hot 2.0}
set scales {stage_res_kohm {stage_res 1e3} stage_gain {stage_gain 1} packet_max_pc {packet_max 1e-12}
    node_cap_pf {node_cap 1e-12} out_cap_pf {out_cap 1e-12} threshold_v {threshold 1}
    divider_res_mohm {divider_res 1e6} divider_ratio {divider_ratio 1}}
set binary [file join $work hold.vvp]
if {[catch {exec iverilog -g2012 -o $binary [file join $root benches overlap_tb.sv] [file join $root model alcove_lift.sv] 2>@1} output]} {
    fail "iverilog: $output"
}
set curves {}
set points {}
foreach corner $corners {
    set vdd [dict get $supplies $corner]
    set log [slurp [file join $runs model $corner command.log]]
    set arguments [list +vdd=$vdd +vccd=$vdd]
    dict for {figure scale} $scales {
        if {![regexp "\n$figure = (\\S+)" "\n$log" -> value]} { fail "no $figure in the model bench at $corner" }
        lappend arguments +[lindex $scale 0]=[expr {$value * [lindex $scale 1]}]
    }
    set lines {}
    for {set hold 1.0} {$hold <= 10.0} {set hold [expr {$hold + 0.5}]} {
        if {[catch {exec vvp -n $binary {*}$arguments +hold_v=$hold 2>@1} output]
            || ![regexp {iout_ua = (\S+)} $output -> current]} {
            fail "model at $corner, $hold V: $output"
        }
        lappend lines "$hold $current"
    }
    spit [file join $work model_$corner.txt] [join $lines \n]\n
    set bench [slurp [file join $runs pump $corner run.log]]
    if {![regexp {\niout_ua = (\S+)} $bench -> high] || ![regexp {\niout_low_ua = (\S+)} $bench -> low]} {
        fail "no pump bench figures at $corner"
    }
    spit [file join $work pump_$corner.txt] "2.5 $low\n8.0 $high\n"
    lappend curves "'[file join $work model_$corner.txt]' using 1:2 with lines lc [llength $curves] title '$corner, model'"
    lappend points "'[file join $work pump_$corner.txt]' using 1:2 with points pt 7 lc [llength $points] title '$corner, extracted pump'"
}
draw pump_current.png 550 "set xlabel 'held output (V)'
set ylabel 'pump current beyond the divider (uA)'
set key outside right
set yrange \[0:*\]
set title 'Pump current against output voltage'
plot [join [concat $curves $points] {, }]"

puts "plots written to $plots"
