#!/usr/bin/env tclsh

# THRESHOLDS
# A clear reaches phase and q through their own en inverters, which can lead or trail en_buf by
# a gate delay, so a change within this time of en_buf being low still counts as a clear.
set clear_margin 5e-9
set resolved_fraction 0.9

set kinds {
    no_window       {phase changed with no window open}
    double_toggle   {phase changed a second time in one window}
    strongarm_flip  {resolved StrongARM changed state with strobe steady}
    latch_flip      {q changed with no strobe}
    latch_mismatch  {q disagrees with the decision at the end of the strobe}
}

proc fail {message} {
    puts stderr "decisions: $message"
    exit 1
}

proc microseconds {seconds} {
    format %.4f [expr {$seconds * 1e6}]
}

# WAVEFORM SCRIPT
proc write_script {path raw data vectors} {
    set out [open $path w]
    # Batch ngspice refuses an empty netlist and an exit with no simulation, hence the idle
    # resistor here and the quit at the end.
    puts $out "decision check\nr_idle idle 0 1\n.control\nload $raw"
    puts $out "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=10"
    puts $out "wrdata $data [join $vectors]"
    puts $out "echo decisions done\nquit 0\n.endc\n.end"
    close $out
}

proc read_samples {path vectors} {
    if {![file readable $path]} { fail "ngspice wrote no waveform table" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne [list time {*}$vectors]} { fail "unexpected columns from ngspice: $header" }
    set body [lrange $lines 1 end]
    if {[regexp -nocase {nan|inf} $body]} { fail "waveforms hold a value that is not a number" }
    set width [expr {[llength $vectors] + 1}]
    set rows {}
    set previous -Inf
    foreach line $body {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $width} { fail "unreadable line from ngspice: $line" }
        foreach value $row {
            if {![string is double -strict $value]} { fail "unreadable line from ngspice: $line" }
        }
        if {[lindex $row 0] < $previous} { fail "time runs backwards at [lindex $row 0] s" }
        set previous [lindex $row 0]
        lappend rows $row
    }
    if {[llength $rows] < 2} { fail "waveforms hold fewer than two points" }
    return $rows
}

# CLEARS
# Spans of en_buf low, each from its first low point to its last.
proc clear_spans {rows} {
    set spans {}
    set start ""
    set last ""
    foreach row $rows {
        lassign $row time vdd strobe xtap xref q phase toggle en_buf
        if {$en_buf <= $vdd / 2} {
            if {$start eq ""} { set start $time }
            set last $time
        } elseif {$start ne ""} {
            lappend spans [list $start $last]
            set start ""
        }
    }
    if {$start ne ""} { lappend spans [list $start $last] }
    return $spans
}

proc cleared {spans from to} {
    global clear_margin
    foreach span $spans {
        lassign $span start end
        if {$start - $clear_margin <= $to && $end + $clear_margin >= $from} { return 1 }
    }
    return 0
}

# STATE MACHINE
proc check {rows spans} {
    global resolved_fraction
    set events {}
    set pulses 0
    set windows 0
    set window_changes 0
    set window_start ""
    set held 0
    set decision 0

    set index 0
    foreach row $rows {
        lassign $row time vdd strobe xtap xref q phase toggle en_buf
        if {$vdd < 1.0} {
            fail "vdd is [format %.3f $vdd] V at [microseconds $time] us, which gives no logic threshold"
        }
        set half [expr {$vdd / 2}]
        set now [dict create \
            strobe [expr {$strobe > $half}] toggle [expr {$toggle > $half}] \
            phase [expr {$phase > $half}] q [expr {$q > $half}]]
        set difference [expr {$xtap - $xref}]
        set sign [expr {$difference > 0 ? 1 : ($difference < 0 ? -1 : 0)}]
        set resolved [expr {abs($difference) > $resolved_fraction * $vdd}]

        if {$index == 0} {
            set before $now
            set before_time $time
            if {[dict get $now toggle]} { set window_start $time }
            if {[dict get $now strobe] && $resolved} {
                set held $sign
                set decision $sign
            }
            incr index
            continue
        }

        set clear [cleared $spans $before_time $time]

        # windows and phase
        if {[dict get $now toggle] && ![dict get $before toggle]} {
            incr windows
            set window_changes 0
            set window_start $time
        }
        if {[dict get $now phase] != [dict get $before phase]} {
            if {[dict get $now toggle] || [dict get $before toggle]} {
                incr window_changes
                if {$window_changes == 2} {
                    lappend events [list double_toggle $time "window open from [microseconds $window_start] us"]
                }
            } elseif {!$clear} {
                lappend events [list no_window $time "toggle [format %.3f $toggle] V, en_buf [format %.3f $en_buf] V"]
            }
        }

        # strobe pulses and the StrongARM
        set rising [expr {[dict get $now strobe] && ![dict get $before strobe]}]
        set falling [expr {![dict get $now strobe] && [dict get $before strobe]}]
        if {$rising} {
            incr pulses
            set held 0
            set decision 0
        }
        if {[dict get $now strobe]} {
            if {$held != 0 && $sign == -$held} {
                lappend events [list strongarm_flip $time \
                    "xtap [format %.3f $xtap] V, xref [format %.3f $xref] V, strobe [format %.3f $strobe] V"]
                set held 0
            }
            if {$resolved} {
                if {$held == 0} { set held $sign }
                set decision $sign
            }
        }

        # SR latch
        if {[dict get $now q] != [dict get $before q] && ![dict get $now strobe] && ![dict get $before strobe] && !$clear} {
            lappend events [list latch_flip $time "q [format %.3f $q] V, strobe [format %.3f $strobe] V"]
        }
        if {$falling && $decision != 0} {
            set want [expr {$decision < 0}]
            if {[dict get $now q] != $want && !$clear} {
                set side [expr {$decision < 0 ? "xtap" : "xref"}]
                lappend events [list latch_mismatch $time "q [format %.3f $q] V after $side resolved low"]
            }
            set decision 0
        }

        set before $now
        set before_time $time
        incr index
    }
    return [list $pulses $windows $events]
}

# MAIN
if {[lindex $argv 0] ne "report" || [llength $argv] < 2} {
    puts stderr "usage: decisions.tcl report PREFIX ?RAW ...? (reads stress.raw or the named raw files in \$SIGNOFF_DIR; PREFIX is xdut. or \"\")"
    exit 2
}
set prefix [lindex $argv 1]
if {$prefix ne "" && ![regexp {^[a-z0-9_.]*\.$} $prefix]} {
    puts stderr "decisions: the prefix must be empty or end with a dot, not '$prefix'"
    exit 2
}
set raw_names [lrange $argv 2 end]
if {[llength $raw_names] == 0} { set raw_names stress.raw }
if {![info exists env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
set dir $env(SIGNOFF_DIR)

set vectors [list v(vdd)]
foreach net {strobe xcomparator.xtap xcomparator.xref xcomparator.q xclockgen.phase xclockgen.toggle xclockgen.en_buf} {
    lappend vectors v($prefix$net)
}

# Each raw file is a run of its own and must hold strobe pulses and windows of its own.
set pulses 0
set windows 0
set events {}
foreach raw_name $raw_names {
    set raw [file join $dir $raw_name]
    if {![file readable $raw]} { fail "no waveforms at $raw" }
    set stem [file rootname $raw_name]
    set script [file join $dir decisions_$stem.cir]
    set data [file join $dir decisions_$stem.txt]
    file delete $data
    write_script $script $raw $data $vectors
    if {[catch {exec ngspice -b $script 2>@1} output]} { fail "ngspice failed on $raw_name: [string range $output end-400 end]" }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} { fail "ngspice on $raw_name: [string trim $line]" }
    }
    if {![regexp -line {^decisions done$} $output]} { fail "ngspice stopped before writing the waveforms of $raw_name" }

    set rows [read_samples $data $vectors]
    lassign [check $rows [clear_spans $rows]] run_pulses run_windows run_events
    if {$run_pulses == 0} { fail "no strobe pulse in $raw_name, so no decision was checked" }
    if {$run_windows == 0} { fail "no window in $raw_name, so no pump edge was checked" }
    incr pulses $run_pulses
    incr windows $run_windows
    foreach event $run_events { lappend events [list $raw_name {*}$event] }
}

if {[llength $events] > 0} {
    foreach event $events {
        lassign $event raw_name kind time detail
        puts stderr "decisions: $kind at [microseconds $time] us: [dict get $kinds $kind] ($detail, $raw_name)"
    }
    set count [llength $events]
    fail "run void, $count non-physical [expr {$count == 1 ? "event" : "events"}] in $pulses strobe pulses and $windows windows"
}
puts "decisions: $pulses strobe pulses and $windows windows checked, no event"
