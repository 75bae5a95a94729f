#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools overlap.tcl]

set transistor_offsets {-5 -2.5 -1 0 1 2.5 5}
set model_offsets {}
for {set step -10} {$step <= 10} {incr step} { lappend model_offsets [expr {$step * 0.5}] }
set edge_rate 4e6   ;# pump edges a second, both edges of the 2 MHz clock
set hold_v 8.0

proc fail {message} {
    puts stderr "sweep: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set, run this through signoff" }
    return $::env($name)
}

proc write_points {path title points} {
    set text "# $title\n"
    foreach point $points { append text [format "%g %.6f\n" {*}$point] }
    spill $path $text
}

# TRANSISTOR POINTS
# The circuit is the overlap bench's own, up to its control section, with signoff's header and
# cells in place of the deck's cell files. Its first settling run and average set the runs here.
proc transistor_deck {header netlist offsets} {
    global root
    set bench [slurp [file join $root benches overlap.sp]]
    set cut [string first "\n.control" $bench]
    if {$cut < 0} { fail "benches/overlap.sp has no control section" }
    set circuit [string range $bench [string first \n $bench] $cut]
    set control [string range $bench $cut end]
    if {![regexp -line {^tran \S+ \S+$} $control run]} { fail "no tran line in benches/overlap.sp" }
    if {![regexp -line {^meas tran i_crossing avg i\(vhold\) (from=\S+ to=\S+)} $control -> window]} {
        fail "no crossing average in benches/overlap.sp"
    }

    foreach cell {divider discharge} {
        set line ".include spice/$cell.spice\n"
        if {[string first $line $circuit] < 0} { fail "benches/overlap.sp no longer includes spice/$cell.spice" }
        set circuit [string map [list $line ""] $circuit]
    }
    set circuit [string map [list ".include spice/wires.spice" ".include [file join $root spice wires.spice]"] $circuit]

    set deck "alcove-lift overlap sweep, transistor points\n.include $header\n.include $netlist\n$circuit"
    append deck ".control\nset num_threads=1\nsave i(vhold)\n"
    foreach offset $offsets {
        append deck "alterparam offset=$offset\nreset\n$run\n"
        append deck "meas tran i_point avg i(vhold) $window\nlet point_ua = i_point*1e6\necho \"point $offset \$&point_ua\"\n"
    }
    append deck ".endc\n.end\n"
}

proc run_transistors {work header netlist offsets} {
    spill [file join $work transistor.sp] [transistor_deck $header $netlist $offsets]
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b transistor.sp > transistor.log 2>@1}]
    cd $here
    set log [slurp [file join $work transistor.log]]
    if {$status} { fail "ngspice failed, see [file join $work transistor.log]" }
    if {[regexp -line -nocase {^.*error.*$} $log line]} { fail "ngspice: $line" }
    set points {}
    foreach offset $offsets {
        if {![regexp -line "^point [string map {. \\.} $offset] (\\S+)\$" $log -> current] || ![is_number $current]} {
            fail "no current at $offset ns in [file join $work transistor.log]"
        }
        lappend points [list $offset $current]
    }
    return [check_points $points]
}

# MODEL SWEEP
proc run_model {work fit offsets vdd vccd} {
    global root hold_v
    set binary [file join $work overlap_tb.vvp]
    if {[catch {exec iverilog -g2012 -o $binary [file join $root benches overlap_tb.sv] [file join $root model alcove_lift.sv] 2>@1} output]} {
        fail "iverilog: $output"
    }
    set points {}
    set log ""
    foreach offset $offsets {
        set arguments [list +hold_v=$hold_v +overlap_ns=$offset +vdd=$vdd +vccd=$vccd \
            +edge_loss_overlap=[dict get $fit overlap] +edge_loss_gap=[dict get $fit gap]]
        set status [catch {exec vvp -n $binary {*}$arguments 2>@1} output]
        append log "vvp $arguments\n$output\n"
        if {$status || ![regexp -line {^iout_ua = (\S+)$} $output -> current] || ![is_number $current]} {
            spill [file join $work model.log] $log
            fail "model run at $offset ns failed: $output"
        }
        lappend points [list $offset $current]
    }
    spill [file join $work model.log] $log
    return [check_points $points]
}

# BENCH
# Run by signoff at tt, in its own folder. Every result it leaves stays in that folder.
proc bench {} {
    global transistor_offsets model_offsets edge_rate
    set work [need_env SIGNOFF_DIR]
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    set vdd [need_env SIGNOFF_VDD]
    set vccd [need_env SIGNOFF_VCCD]

    set transistors [run_transistors $work $header $netlist $transistor_offsets]
    write_points [file join $work transistor.txt] "extracted pump, offset (ns) and current into 8.0 V (uA)" $transistors
    if {[catch {fit_loss $transistors $edge_rate} fit]} { fail "fit: $fit" }
    spill [file join $work fit.txt] "overlap [dict get $fit overlap]\ngap [dict get $fit gap]\n"

    set model [run_model $work $fit $model_offsets $vdd $vccd]
    write_points [file join $work model.txt] "model, offset (ns) and current into 8.0 V (uA)" $model
    if {[catch {find_peak $model} peak]} { fail "peak: $peak" }

    puts [format "loss_overlap_fc = %.6g" [expr {[dict get $fit overlap] * 1e15}]]
    puts [format "loss_gap_fc = %.6g" [expr {[dict get $fit gap] * 1e15}]]
    puts [format "peak_offset_ns = %g" $peak]
}

# MAKE SWEEP-OVERLAP
# The sweep bench runs through signoff at tt, and its folder then gives the table and the plot.
proc make_sweep {} {
    global root
    cd $root
    if {![file exists build/layout/pump.gds]} { fail "no drawn pump (build/layout/pump.gds), run make layout-gds first" }
    set out [file join build sweep-overlap]
    file delete -force $out
    puts "running: signoff sim signoff/alcove_lift.toml sweep --corner tt --samples 0 --out $out"
    # signoff sim exits non-zero when the stretch row is missed, which the table shows.
    catch {exec signoff sim signoff/alcove_lift.toml sweep --corner tt --samples 0 --out $out 2>@1} output
    puts $output
    set work [file join $out spec sweep tt]
    if {![regexp -line {^peak_offset_ns = (\S+)$} [slurp [file join $work command.log]] -> peak]} {
        fail "the sweep bench printed no peak, see [file join $work command.log]"
    }
    report $work $peak
}

proc report {work peak} {
    global root
    set transistors [read_points [file join $work transistor.txt]]
    set model [read_points [file join $work model.txt]]
    set fit {}
    foreach line [split [string trim [slurp [file join $work fit.txt]]] \n] {
        lassign $line side value
        if {$side ni {overlap gap} || ![is_number $value]} { fail "garbled fit line '$line'" }
        dict set fit $side $value
    }
    foreach point $transistors { dict set measured [expr {double([lindex $point 0])}] [lindex $point 1] }

    # bench clock edge
    if {![regexp -line {^\.param edge=(\S+)n$} [slurp [file join $root benches overlap.sp]] -> edge] || ![is_number $edge]} {
        fail "no edge parameter in benches/overlap.sp"
    }

    set csv [file join $root doc overlap_sweep.csv]
    set text "# made by make sweep-overlap (tools/sweep.tcl) at tt, 1.8 V, 27 C\n"
    append text "# model: model/alcove_lift.sv held at 8.0 V, overlap terms fitted to the transistor points\n"
    append text "# transistor: benches/overlap.sp circuit, extracted pump, bench clocks with $edge ns edges\n"
    append text [format "# edge_loss_overlap = %.4g C/ns, edge_loss_gap = %.4g C/ns, model peak at %g ns\n" \
        [dict get $fit overlap] [dict get $fit gap] $peak]
    append text "offset_ns,model_iout_ua,transistor_iout_ua\n"
    foreach point $model {
        lassign $point offset current
        set key [expr {double($offset)}]
        set transistor [expr {[dict exists $measured $key] ? [dict get $measured $key] : ""}]
        append text "$offset,$current,$transistor\n"
    }
    spill $csv $text

    set png [file join $root doc plots overlap_sweep.png]
    set model_data ""
    foreach point $model { append model_data "[join $point { }]\n" }
    set transistor_data ""
    foreach point $transistors { append transistor_data "[join $point { }]\n" }
    set script "set terminal pngcairo size 800,500 font ',10' noenhanced
set output '$png'
set title 'Pump current into 8.0 V against phase overlap, tt'
set xlabel 'overlap (ns), negative for a non-overlap gap'
set ylabel 'current beyond the divider (uA)'
set xrange \[-5.5:5.5\]
set key bottom center
set grid
plot '-' using 1:2 with linespoints pointtype 7 pointsize 0.6 title 'model, fitted overlap terms', \\
     '-' using 1:2 with points pointtype 6 pointsize 1.5 title 'extracted pump, bench clocks'
${model_data}e
${transistor_data}e
"
    if {[catch {exec gnuplot << $script 2>@1} output]} { fail "gnuplot: $output" }
    puts "wrote $csv and $png"
}

switch -- [lindex $argv 0] {
    bench { bench }
    make { make_sweep }
    default {
        puts stderr "usage: tclsh tools/sweep.tcl bench|make"
        exit 2
    }
}
