#!/usr/bin/env tclsh

# Restart run: enable, regulate, disable for 20 us, enable again, and compare the two
# start-up times. The deck is the regulation bench with its en source replaced, on the kit
# sections that signoff loads for the typical corner.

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

# KIT HEADER
if {[catch {exec signoff sim signoff/alcove_lift.toml trip --corner tt --samples 0 --out [file join $work header] 2>@1} output]} {
    fail "no header run: $output"
}
set header_deck [glob -nocomplain [file join $work header spec trip tt run.sp]]
if {$header_deck eq ""} { fail "no run.sp from the header run" }
set header {}
foreach line [split [slurp $header_deck] \n] {
    if {[string match ".include cells.spice*" $line]} { break }
    lappend header $line
}

# DECK
set bench [slurp benches/regulation.sp]
set en_old {ven en_src 0 pwl(0 0 1u 0 1.005u {vccd} 60u {vccd} 60.005u 0 61.5u 0 61.505u {vccd} 100u {vccd} 100.005u 0)}
set en_new {ven en_src 0 pwl(0 0 1u 0 1.005u {vccd} 50u {vccd} 50.005u 0 70u 0 70.005u {vccd})}
if {[string first $en_old $bench] < 0} { fail "the regulation bench's en source has changed" }
set bench [string map [list $en_old $en_new] $bench]
set control_start [string first ".control" $bench]
set body [string range $bench 0 [expr {$control_start - 1}]]
set body [regsub {^[^\n]*\n} $body ""]

set deck [open [file join $work restart.sp] w]
puts $deck "alcove-lift restart run"
puts $deck [join $header \n]
foreach cell {clockgen pump divider comparator discharge buffer} {
    puts $deck ".include [file join $root spice $cell.spice]"
}
puts $deck [string map [list "spice/" "[file join $root spice]/"] $body]
# The false-state guard is taken from the regulation bench, run to 110 us here.
set guard_start [string first "let finished = 0" $bench]
set guard_end [string first "write stress.raw" $bench]
if {$guard_start < 0 || $guard_end < 0} { fail "the regulation bench has no divider guard" }
set guard [string range $bench $guard_start [expr {$guard_end - 1}]]
set guard [string map {"tran $step 120.5u" "tran $step 110u" "if reached > 120u" "if reached > 109.5u"} $guard]
puts $deck ".control\nset num_threads=1\n$guard"
puts $deck {let divider_max = 0
foreach unit rb1 rb4 rb8 rt1 rt6 rt11 rt16 rt21 rt26 rt31 rt36 rt41 rt42
  let level = vecmax(abs(v(xdut.xdivider.x{$unit}.x0.t1)))
  if level > divider_max
    let divider_max = level
  end
end
meas tran t_first when v(vout)=7.0 rise=1
meas tran t_low when v(vout)=0.5 fall=1 td=50u
meas tran v_before find v(vout) at=69.9u
meas tran t_second when v(vout)=7.0 rise=1 td=70u
let first_us = (t_first - 1.0025e-6)*1e6
let second_us = (t_second - 70.0025e-6)*1e6
let change_pct = 100*(second_us - first_us)/first_us
echo "divider_max_v = $&divider_max"
echo "vout_before_restart_v = $&v_before"
echo "first_startup_us = $&first_us"
echo "second_startup_us = $&second_us"
echo "change_pct = $&change_pct"
quit 0
.endc
.end}
close $deck

# RUN
cd $work
if {[catch {exec ngspice -b restart.sp >& restart.log}]} { fail "ngspice failed, see [file join $work restart.log]" }
set log [slurp restart.log]
set figures {}
foreach name {divider_max_v vout_before_restart_v first_startup_us second_startup_us change_pct} {
    if {![regexp "\n$name = (\\S+)" $log -> value] || ![string is double -strict $value]} {
        fail "no $name in [file join $work restart.log]"
    }
    dict set figures $name $value
}
if {[dict get $figures divider_max_v] > 9} { fail "the divider left its range, so this run is void" }
dict for {name value} $figures { puts "$name = $value" }
