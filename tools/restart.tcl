#!/usr/bin/env tclsh

# Restart run: enable, regulate, a 1.5 us disable and a warm re-enable, regulate, a 20 us
# disable, and a cold restart whose start-up is compared with the first. The deck is the
# regulation bench with its en source replaced, on the kit sections and cells that signoff
# loads for the typical corner. Stress, junction forward bias and the lowest node cover the whole run.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work [file join $root build restart]
file delete -force $work
file mkdir $work

proc fail {message} {
    puts stderr "restart: $message"
    exit 1
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# KIT HEADER AND CELLS
# The pump bench loads every cell but the buffer, and the buffer bench adds it. Both are taken
# as signoff writes them, so a drawn cell comes in as its extracted netlist.
set cells {}
set header {}
foreach bench_name {pump buffer} {
    if {[catch {exec signoff sim signoff/alcove_lift.toml $bench_name --corner tt --samples 0 --out [file join $work $bench_name] 2>@1} output]} {
        fail "no $bench_name run: $output"
    }
    set folder [file join $work $bench_name spec $bench_name tt]
    if {![file exists [file join $folder run.sp]] || ![file exists [file join $folder cells.spice]]} {
        fail "no run.sp or cells.spice from the $bench_name run"
    }
    if {$header eq ""} {
        foreach line [split [slurp [file join $folder run.sp]] \n] {
            if {[string match ".include cells.spice*" $line]} { break }
            lappend header $line
        }
    }
    set taking ""
    foreach line [split [slurp [file join $folder cells.spice]] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && ![dict exists $cells $name]} {
            set taking $name
            dict set cells $name {}
        }
        if {$taking ne ""} { dict append cells $taking "$line\n" }
        if {[regexp -nocase {^\.ends} $line]} { set taking "" }
    }
}
foreach cell {clockgen pump divider comparator discharge buffer} {
    if {![dict exists $cells $cell]} { fail "cell $cell was not loaded" }
}
set handle [open [file join $work cells.spice] w]
puts -nonewline $handle [join [dict values $cells] ""]
close $handle

# DECK
set bench [slurp benches/regulation.sp]
set en_old {ven en_src 0 pwl(0 {vccd*settled} 1u {vccd*settled} 1.005u {vccd})}
set en_new {ven en_src 0 pwl(0 0 1u 0 1.005u {vccd} 40u {vccd} 40.005u 0 41.5u 0 41.505u {vccd} 70u {vccd} 70.005u 0 90u 0 90.005u {vccd})}
if {[string first $en_old $bench] < 0} { fail "the regulation bench's en source has changed" }
set bench [string map [list $en_old $en_new] $bench]
set control_start [string first ".control" $bench]
set body [string range $bench 0 [expr {$control_start - 1}]]
set body [regsub {^[^\n]*\n} $body ""]

set deck [open [file join $work run.sp] w]
puts $deck "alcove-lift restart run"
puts $deck [join $header \n]
puts $deck ".include cells.spice"
puts $deck [string map [list "spice/" "[file join $root spice]/"] $body]
# The false-state guard and the step limit are taken from the regulation bench, run as its settled
# run is, so that the cold run's disable is left out and en follows the source above.
set guard_start [string first "  let finished = 0" $bench]
set guard_end [string first "  if \$settled = 0\n    write stress.raw" $bench]
if {$guard_start < 0 || $guard_end < 0} { fail "the regulation bench has no divider guard" }
set guard [string range $bench $guard_start [expr {$guard_end - 1}]]
foreach {old new} {"tran \$&step 22u 0 \$&step" "tran \$&step 115u 0 \$&step" "let t_end = 22u" "let t_end = 115u" "let run_end = 22u" "let run_end = 115u" "reached > 99.5u" "reached > 114.5u"} {
    if {[string first $old $guard] < 0} { fail "the regulation bench's run has changed ($old)" }
    set guard [string map [list $old $new] $guard]
}
puts $deck ".control\nset num_threads=1\nset settled = 1\n$guard\nwrite stress.raw"
puts $deck {let divider_max = 0
foreach unit rb1 rb4 rt1 rt6 rt11 rt16 rt21
  let level = vecmax(abs(v(xdut.xdivider.x{$unit}.x0.t1)))
  if level > divider_max
    let divider_max = level
  end
end
meas tran t_first when v(vout)=7.0 rise=1
meas tran t_warm when v(vout)=7.0 rise=1 td=41.5u
meas tran v_before find v(vout) at=89.9u
meas tran t_second when v(vout)=7.0 rise=1 td=90u
let first_us = (t_first - 1.0025e-6)*1e6
let warm_us = (t_warm - 41.5025e-6)*1e6
let second_us = (t_second - 90.0025e-6)*1e6
let residual_v = 0
foreach node vout xdut.v1 xdut.v2 xdut.v3 xdut.v4 xdut.v5
  meas tran level find v($node) at=89.9u
  if level > residual_v
    let residual_v = level
  end
end
let change_pct = 100*(second_us - first_us)/first_us
echo "divider_max_v = $&divider_max"
echo "vout_before_restart_v = $&v_before"
echo "residual_before_restart_v = $&residual_v"
echo "warm_startup_us = $&warm_us"
echo "first_startup_us = $&first_us"
echo "second_startup_us = $&second_us"
echo "change_pct = $&change_pct"
quit 0
.endc
.end}
close $deck

# RUN
cd $work
if {[catch {exec ngspice -b run.sp >& restart.log}]} { fail "ngspice failed, see [file join $work restart.log]" }
set log [slurp restart.log]
set figures {}
foreach name {divider_max_v vout_before_restart_v residual_before_restart_v first_startup_us warm_startup_us second_startup_us change_pct} {
    if {![regexp "\n$name = (\\S+)" $log -> value] || ![string is double -strict $value]} {
        fail "no $name in [file join $work restart.log]"
    }
    dict set figures $name $value
}
if {[dict get $figures divider_max_v] > 9} { fail "the divider left its range, so this run is void" }
dict for {name value} $figures { puts "$name = $value" }

# STRESS
set env(SIGNOFF_DIR) $work
if {[catch {exec tclsh [file join $root tools stress.tcl] report 2>@1} output]} { fail "stress: $output" }
puts $output
