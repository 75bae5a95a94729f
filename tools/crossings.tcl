#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set started [clock milliseconds]

set config signoff/alcove_lift.toml
set limits signoff/alcove_lift.limits.toml
set work build/crossings
set derived [file join $work alcove_lift_crossings.toml]
set parallel 2

# BENCHES AND THEIR FIGURES
# Longest first, so that two runs at a time finish close together.
set benches {
    pump           {iout_ua iout_low_ua}
    trip           {trip_v trip_fast_v}
    crossing       {rise_frac fall_frac}
    discharge      {discharge_us residual_v}
    buffer_startup {settle_us}
    buffer         {error_mv phase_margin_deg}
}

# CROSSINGS
# name, configuration, corner, settings, nearest locked corner, words for the table
set crossings {
    ss_cold_2v0   main    ss_cold    {vdd=2.0 vccd=1.95 temp=-40} ss_cold {ss, R and C high, -40 C, vdd 2.0 V, vccd 1.95 V}
    ff_hot_1v6    main    ff_hot     {vdd=1.6 vccd=1.6 temp=85}   ff_hot  {ff, R and C low, 85 C, vdd 1.6 V, vccd 1.6 V}
    tt_split      main    tt         {vdd=2.0 vccd=1.6}           tt      {tt, 27 C, vdd 2.0 V, vccd 1.6 V}
    ss_hot_split  main    ss_hot     {vdd=2.0 vccd=1.6 temp=85}   ss_hot  {ss, R and C high, 85 C, vdd 2.0 V, vccd 1.6 V}
    ss_rc_low     derived ss_rc_low  {}                           ss_cold {ss, R and C low, -40 C, vdd 1.6 V, vccd 1.6 V}
    ff_rc_high    derived ff_rc_high {}                           ff_hot  {ff, R and C high, 85 C, vdd 2.0 V, vccd 1.95 V}
}
set locked {tt ss_cold ss_hot ff_hot}

# Resistor and capacitor corners set against the transistors. They are no locked corners, so
# they go into a copy of the configuration that lives only under build/.
set extra_corners {
[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.6
temp = -40
res = "low"
cap = "low"
params = { vccd = 1.6 }

[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 2.0
temp = 85
res = "high"
cap = "high"
params = { vccd = 1.95 }
}

proc fail {message} {
    puts stderr "make crossings: $message"
    exit 1
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc children_cpu {} {
    set stat [slurp /proc/self/stat]
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
    expr {double([lindex $fields 13] + [lindex $fields 14]) / $::ticks}
}

# DERIVED CONFIGURATION
file delete -force $work
file mkdir $work
set handle [open $derived w]
puts $handle [slurp $config]
puts $handle $extra_corners
close $handle
if {[catch {exec signoff validate $derived 2>@1} output]} {
    fail "signoff validate rejected $derived: $output"
}

# ROW NAMES
# Each row is found by its figure, so that a verdict can stand beside the figure it judges.
set row_figure {}
foreach path [list $limits $config] {
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} [slurp $path]] \x01] 1 end] {
        if {[regexp {\nname = "([^"]+)"} $block -> name] && [regexp {\nfigure = "([^"]+)"} $block -> figure]} {
            dict set row_figure $name $figure
        }
    }
}
if {[dict size $row_figure] == 0} { fail "no rows read from $limits and $config" }

set ticks [exec getconf CLK_TCK]

# JOBS
set jobs {}
foreach point $locked {
    foreach {bench figures} $benches {
        lappend jobs [list $point $bench $config $point {}]
    }
}
foreach {point which corner settings nearest words} $crossings {
    set path [expr {$which eq "main" ? $config : $derived}]
    foreach {bench figures} $benches {
        lappend jobs [list $point $bench $path $corner $settings]
    }
}

proc start {job} {
    global work running
    lassign $job point bench path corner settings
    set out [file join $work $point $bench]
    set command [list signoff sim $path $bench --corner $corner --samples 0 -j 1 --out $out]
    foreach setting $settings { lappend command --at $setting }
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    dict set running $channel [dict create job $job out $out text ""]
    fileevent $channel readable [list collect $channel]
}

proc collect {channel} {
    global running results done
    dict set running $channel text "[dict get $running $channel text][read $channel]"
    if {![eof $channel]} { return }

    # The blocking close reaps this run alone, so the change in children's CPU is its own.
    fconfigure $channel -blocking 1
    set before [children_cpu]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set cpu [expr {[children_cpu] - $before}]
    set entry [dict get $running $channel]
    dict unset running $channel
    lassign [dict get $entry job] point bench
    dict set results $point $bench [dict create status $status cpu $cpu \
        out [dict get $entry out] text [dict get $entry text]]
    puts [format "  %-14s %-15s %6.1f s CPU%s" $point $bench $cpu \
        [expr {$status == 0 ? "" : "  (signoff sim exit $status)"}]]
    incr done
}

puts "running [llength $jobs] bench runs, $parallel at a time"
set running {}
set results {}
set done 0
set queue $jobs
while {[llength $queue] > 0 || [dict size $running] > 0} {
    while {[llength $queue] > 0 && [dict size $running] < $parallel} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait done
}

# FIGURES AND VERDICTS
# A run counts only with every figure printed once as a number, and every row it met or missed.
set problems {}
set misses {}
set values {}
set verdicts {}
foreach job $jobs {
    lassign $job point bench
    set result [dict get $results $point $bench]
    set text [dict get $result text]
    set tag "$bench at $point"

    # A row judged at 2.0 V adds a copy of the run in a folder named with _vdd_2.0, which is left
    # out where the run at the point's own supply is there.
    set logs [glob -nocomplain [file join [dict get $result out] spec $bench * run.log]]
    set folders [lmap log $logs {file tail [file dirname $log]}]
    set logs [lmap log $logs {
        set folder [file tail [file dirname $log]]
        if {[regexp {^(.+)_vdd_2\.0$} $folder -> base] && $base in $folders} { continue }
        set log
    }]
    if {[llength $logs] != 1} {
        lappend problems "$tag: [llength $logs] run logs instead of one"
        continue
    }
    set log [slurp [lindex $logs 0]]
    foreach figure [dict get $benches $bench] {
        set found [regexp -all -inline -line "^$figure = (\\S+)\\s*$" $log]
        if {[llength $found] != 2} {
            lappend problems "$tag: $figure printed [expr {[llength $found] / 2}] times"
        } elseif {![string is double -strict [lindex $found 1]]} {
            lappend problems "$tag: $figure is '[lindex $found 1]', not a number"
        } else {
            dict set values $point $bench.$figure [lindex $found 1]
        }
    }

    set missed 0
    foreach line [split $text \n] {
        if {![string match "row *" $line]} { continue }
        if {[regexp {^row (\S+), (met|missed) on the \S+: (.*)$} $line -> row verdict detail]} {
            if {![dict exists $row_figure $row]} {
                lappend problems "$tag: row $row has no figure in $limits or $config"
                continue
            }
            dict lappend verdicts $point,[dict get $row_figure $row] [list $row $verdict]
            if {$verdict eq "missed"} {
                incr missed
                lappend misses "$row at $point: $detail"
            }
        } else {
            lappend problems "$tag: $line"
        }
    }
    if {[dict get $result status] != 0 && $missed == 0} {
        lappend problems "$tag: signoff sim exited [dict get $result status] with no row missed\n$text"
    }
}

# TABLE
set table [open [file join $work table.txt] w]
proc emit {line} {
    puts $line
    puts $::table $line
}
emit ""
emit [format "%-28s %-14s %12s  %-8s %12s %12s  %s" figure crossing value nearest value change row]
foreach {bench figures} $benches {
    foreach figure $figures {
        set name $bench.$figure
        foreach {point which corner settings nearest words} $crossings {
            set value [expr {[dict exists $values $point $name] ? [dict get $values $point $name] : ""}]
            set reference [expr {[dict exists $values $nearest $name] ? [dict get $values $nearest $name] : ""}]
            set change ""
            if {$value ne "" && $reference ne ""} { set change [format %+.4g [expr {$value - $reference}]] }
            set row "no row at nominal"
            if {[dict exists $verdicts $point,$name]} {
                set row [join [lmap entry [dict get $verdicts $point,$name] {
                    lassign $entry row_name verdict
                    expr {$verdict eq "met" ? "$row_name met" : "$row_name MISSED"}
                }] ", "]
            }
            emit [format "%-28s %-14s %12s  %-8s %12s %12s  %s" $name $point \
                [expr {$value eq "" ? "none" : [format %.5g $value]}] $nearest \
                [expr {$reference eq "" ? "none" : [format %.5g $reference]}] $change $row]
        }
    }
}

emit "\ncrossings"
foreach {point which corner settings nearest words} $crossings {
    emit [format "  %-14s %s" $point $words]
}

emit "\nCPU time a run (s), signoff sim included"
emit [format "  %-14s %s" "" [join [lmap {bench figures} $benches {format %15s $bench}] ""]]
set total_cpu 0
foreach point [concat $locked [lmap {point which corner settings nearest words} $crossings {set point}]] {
    set cells {}
    foreach {bench figures} $benches {
        set cpu [dict get $results $point $bench cpu]
        set total_cpu [expr {$total_cpu + $cpu}]
        lappend cells [format %15.1f $cpu]
    }
    emit [format "  %-14s %s" $point [join $cells ""]]
}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
emit [format "\n%d runs, %.0f s of CPU, %.0f s of wall time" [llength $jobs] $total_cpu $wall]

if {[llength $misses] > 0} {
    emit "\nrows missed"
    foreach miss $misses { emit "  $miss" }
} else {
    emit "\nno row missed"
}
close $table

if {[llength $problems] > 0} {
    puts stderr "\nmake crossings: runs that failed or lack a figure"
    foreach problem $problems { puts stderr "  $problem" }
    exit 1
}
