#!/usr/bin/env tclsh

# Settled pump run: the pump bench at one corner as signoff runs it, then the same deck with
# ten times the settling and averaging, and the divider's draw through a probe source. Prints
# both currents and their share of the ideal six-stage bound.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts stderr "settle: $message"
    exit 1
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# IDEAL BOUND
# Each edge moves C (7 vdd - vout) / 6 through a branch, two branches a period. The branch is
# 2 pF of cap_mim_m3_1, 1.0 pF a unit at tt, 1.12 at cap high and 0.88 at cap low.
proc ideal_ua {vdd vout cap} {
    set unit_pf [dict get {nom 1.0 high 1.12 low 0.88} $cap]
    expr {2 * 2e6 * 2 * $unit_pf * 1e-12 * (7 * $vdd - $vout) / 6 * 1e6}
}

if {[llength $argv] == 4 && [lindex $argv 0] eq "ideal"} {
    puts [format %.4f [ideal_ua {*}[lrange $argv 1 end]]]
    exit 0
}
if {[llength $argv] ni {1 2} || ([llength $argv] == 2 && [lindex $argv 1] ne "schematic")} {
    puts stderr "usage: settle.tcl CORNER ?schematic? (CORNER one of tt, ss_cold, ss_hot, ff_cold, ff_hot)"
    exit 2
}
lassign $argv corner view
set flags [expr {$view eq "schematic" ? "--schematic" : ""}]
set view [expr {$view eq "schematic" ? "schematic" : "as signoff/alcove_lift.toml sets it"}]
set corners {tt {1.8 nom} ss_cold {1.6 high} ss_hot {1.6 high} ff_cold {2.0 low} ff_hot {2.0 low}}
if {![dict exists $corners $corner]} { fail "unknown corner '$corner'" }
lassign [dict get $corners $corner] vdd cap

# SHORT RUN
set work [file join $root build settle $corner[expr {$flags eq "" ? "" : "_schematic"}]]
file delete -force $work
if {[catch {exec signoff sim signoff/alcove_lift.toml pump --corner $corner --samples 0 --out $work {*}$flags 2>@1} output]} {
    fail "the pump bench failed: $output"
}
set run [file join $work spec pump $corner]
if {![regexp {\niout_ua = (\S+)} [slurp [file join $run run.log]] -> short_ua]} { fail "no iout_ua in the short run" }

# LONG RUN
set deck [slurp [file join $run run.sp]]
set edits {
    "xdivider vout tap 0 divider" "vdivider vout divider_top 0\nxdivider divider_top tap 0 divider"
    "save i(vhold)" "save i(vhold) i(vdivider)"
    "tran 1n 5.01u" "tran 1n 50.01u"
    "meas tran i_high avg i(vhold) from=3.01u to=5.01u > /dev/null" "meas tran i_high avg i(vhold) from=30.01u to=50.01u\nmeas tran i_divider avg i(vdivider) from=30.01u to=50.01u\necho \"divider_ua = \$&i_divider\""
}
foreach {old new} $edits {
    if {[string first $old $deck] < 0} { fail "the pump bench no longer holds '$old'" }
    set deck [string map [list $old $new] $deck]
}
# The low-output half is not needed here.
set cut [string first "alterparam vhold=2.5" $deck]
set tail [string first "echo \"iout_ua" $deck]
if {$cut < 0 || $tail < 0} { fail "the pump bench has changed its control section" }
set deck "[string range $deck 0 [expr {$cut - 1}]]echo \"iout_ua = \$iout_ua\"\n.endc\n.end\n"
set handle [open [file join $run settle.sp] w]
puts -nonewline $handle $deck
close $handle
cd $run
if {[catch {exec ngspice -b settle.sp >& settle.log}]} { fail "ngspice failed, see [file join $run settle.log]" }
set log [slurp settle.log]
if {![regexp {\niout_ua = (\S+)} $log -> long_ua] || ![regexp {\ndivider_ua = (\S+)} $log -> divider_a]} {
    fail "no figures in [file join $run settle.log]"
}
set divider_ua [expr {$divider_a * 1e6}]

# FIGURES
set ideal [ideal_ua $vdd 8.0 $cap]
puts [format "corner %s, %.1f V, cap %s, pump %s" $corner $vdd $cap $view]
puts [format "iout_short_ua = %.4f" $short_ua]
puts [format "iout_long_ua = %.4f" $long_ua]
puts [format "change_pct = %.2f" [expr {100.0 * ($long_ua - $short_ua) / $short_ua}]]
puts [format "divider_ua = %.4f" $divider_ua]
puts [format "ideal_ua = %.4f" $ideal]
puts [format "share_short_pct = %.1f" [expr {100.0 * ($short_ua + $divider_ua) / $ideal}]]
puts [format "share_long_pct = %.1f" [expr {100.0 * ($long_ua + $divider_ua) / $ideal}]]
