#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools logic_reports.tcl]

# -strict also fails the command on any failed case or unknown output
set strict [expr {[lindex $argv 0] eq "-strict"}]
if {$strict} { set argv [lrange $argv 1 end] }
if {[llength $argv] > 0} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build selftest]
}
file mkdir $work

# BUILD
set image [file join $work selftest.vvp]
file delete $image
set sources [list \
    [file join $root model alcove_lift.sv] \
    [file join $root rtl selftest.sv] \
    [file join $root tests selftest selftest_tb.sv]]
if {[catch {exec iverilog -g2012 -s selftest_tb -o $image {*}$sources 2>@1} output]} {
    puts stderr "selftest: compile failed\n$output"
    exit 1
}

# RUN
set log [file join $work selftest.log]
set status [catch {exec vvp -n $image > $log 2>@1} output]
set text [read_text $log]
puts -nonewline $text
if {$status} {
    puts stderr "selftest: vvp failed: $output"
    exit 1
}
if {[catch {selftest_summary $text} summary]} {
    puts stderr "selftest: $summary"
    exit 1
}

puts "failures = [dict get $summary failures]"
puts "unknown_outputs = [dict get $summary unknown_outputs]"
if {$strict && ([dict get $summary failures] > 0 || [dict get $summary unknown_outputs] > 0)} {
    exit 1
}
