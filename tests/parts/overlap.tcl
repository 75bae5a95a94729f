# OVERLAP SWEEP: POINTS, LOSS FIT AND PEAK
# Each case holds a points file (none in missing) and an expect file with lines "read fail",
# "fit OVERLAP GAP" in C/ns or "fit fail", and "peak OFFSET" or "peak fail". The edge rate is
# the model's, two edges of a 2 MHz clock.
source [file join $root tools overlap.tcl]

proc close_enough {value want} {
    expr {[string is double -strict $value] && abs($value - $want) <= 1e-6 * abs($want)}
}

foreach case [lsort [glob -directory [file join $root tests cases overlap] -type d *]] {
    set name overlap/[file tail $case]
    set handle [open [file join $case expect]]
    set expect [read $handle]
    close $handle

    set read_failed [catch {read_points [file join $case points]} points]
    foreach line [split [string trim $expect] \n] {
        set want [lassign $line what]
        switch -- $what {
            read {
                check $name/read $read_failed "accepted a bad points file: $points"
            }
            fit {
                if {$read_failed} { check $name/fit 0 "could not read the points: $points"; continue }
                set refused [catch {fit_loss $points 4e6} fit]
                if {$want eq "fail"} {
                    check $name/fit $refused "fitted points that it must refuse: $fit"
                } else {
                    lassign $want overlap gap
                    check $name/fit [expr {!$refused && [close_enough [dict get $fit overlap] $overlap] \
                        && [close_enough [dict get $fit gap] $gap]}] "expected overlap $overlap and gap $gap C/ns, got $fit"
                }
            }
            peak {
                if {$read_failed} { check $name/peak 0 "could not read the points: $points"; continue }
                set refused [catch {find_peak $points} peak]
                if {$want eq "fail"} {
                    check $name/peak $refused "found a peak at '$peak' where there is none"
                } else {
                    check $name/peak [expr {!$refused && abs($peak - $want) < 1e-9}] "expected $want ns, got '$peak'"
                }
            }
            default {
                check $name/expect 0 "unknown expectation '$line'"
            }
        }
    }
}

# A point list built in the driver goes through the same checks.
check overlap/list_nan [catch {find_peak {{0 5.5} {1 nan}}}] "accepted nan in a point list"
check overlap/list_short [catch {find_peak {{0 5.5} {1}}}] "accepted a point with one number"
check overlap/edge_rate [catch {fit_loss {{-1 5.4} {0 5.5} {1 5.4}} 0}] "accepted an edge rate of zero"

# MODEL BENCH
# A loss term of q per stage and edge takes 2 q f from the held output, since each of the
# two edges of a 2 MHz period loses one packet at the output. 1 fC/ns at 2 ns of overlap is
# 8 nA, 3 fC/ns at 2 ns of gap is 24 nA. Too short a settling, or an odd count of periods,
# must give no figure.
set work [file join [pwd] build tests overlap model]
file delete -force $work
file mkdir $work
set binary [file join $work overlap_tb.vvp]
if {[catch {exec iverilog -g2012 -o $binary [file join $root benches overlap_tb.sv] [file join $root model alcove_lift.sv] 2>@1} output]} {
    check overlap/model_compile 0 $output
} else {
    set currents {}
    foreach offset {0 2 -2} {
        set status [catch {exec vvp -n $binary +hold_v=8.0 +overlap_ns=$offset +edge_loss_overlap=1e-15 +edge_loss_gap=3e-15 2>@1} output]
        set current ""
        if {!$status} { regexp -line {^iout_ua = (\S+)$} $output -> current }
        dict set currents $offset $current
    }
    set base [dict get $currents 0]
    foreach {offset want} {2 0.008 -2 0.024} {
        set got [dict get $currents $offset]
        check overlap/model_loss_$offset [expr {[is_number $base] && [is_number $got] \
            && abs($base - $got - $want) < 1e-5}] "expected $want uA below '$base', got '$got'"
    }
    foreach {name arguments} {unsettled {+settle=1} odd_periods {+periods=201}} {
        set status [catch {exec vvp -n $binary +hold_v=8.0 {*}$arguments 2>@1} output]
        check overlap/model_$name [expr {$status != 0 && ![string match "*iout_ua =*" $output]}] "gave a figure: $output"
    }
}
