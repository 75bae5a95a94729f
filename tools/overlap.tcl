# POINTS
# One point a line, the offset in ns (positive for overlap) and the pump current into 8.0 V in uA.
# Blank lines and lines starting with # are skipped. Anything else must be exactly two numbers.
proc read_points {path} {
    if {![file readable $path]} { error "no points file at $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} { error "$path:$number: expected offset and current, got '$line'" }
        lassign $fields offset current
        foreach value [list $offset $current] {
            if {![is_number $value]} { error "$path:$number: '$value' is not a number" }
        }
        lappend points [list $offset $current]
    }
    return [check_points $points]
}

# Plain decimal numbers only, so that nan, inf and hex never pass as figures.
proc is_number {text} {
    regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc check_points {points} {
    if {[llength $points] == 0} { error "no points" }
    set seen {}
    foreach point $points {
        lassign $point offset current
        if {[llength $point] != 2 || ![is_number $offset] || ![is_number $current]} {
            error "point '$point' is not two numbers"
        }
        set key [expr {double($offset)}]
        if {[dict exists $seen $key]} { error "offset $offset appears twice" }
        dict set seen $key 1
    }
    return [lsort -real -index 0 $points]
}

# LOSS FIT
# The model takes a loss per stage and edge that grows linearly with the overlap on one side of
# the crossing and with the gap on the other. The current lost against the crossing point is
# fitted through zero on each side by least squares, and divided by the edge rate (two edges a
# clock period), because one stage's lost packet is one packet less into the output.
proc fit_loss {points edge_rate} {
    set points [check_points $points]
    if {![string is double -strict $edge_rate] || $edge_rate <= 0} { error "edge rate '$edge_rate' is not positive" }
    set reference ""
    foreach point $points {
        if {[lindex $point 0] == 0} { set reference [lindex $point 1] }
    }
    if {$reference eq ""} { error "no point at the crossing (offset 0)" }

    set sums {overlap {0.0 0.0} gap {0.0 0.0}}
    foreach point $points {
        lassign $point offset current
        if {$offset == 0} { continue }
        set side [expr {$offset > 0 ? "overlap" : "gap"}]
        lassign [dict get $sums $side] moment square
        set loss_ua [expr {$reference - $current}]
        dict set sums $side [list [expr {$moment + abs($offset) * $loss_ua}] [expr {$square + $offset * $offset}]]
    }
    set result {}
    foreach side {overlap gap} {
        lassign [dict get $sums $side] moment square
        if {$square == 0} { error "no point on the $side side" }
        dict set result $side [expr {$moment / $square * 1e-6 / $edge_rate}]
    }
    return $result
}

# PEAK
# The highest point wins. Neighbouring points that tie with it form a plateau, whose middle is
# the peak. Two separate highest points give no peak.
proc find_peak {points} {
    set points [check_points $points]
    set highest [lindex $points 0 1]
    foreach point $points {
        if {[lindex $point 1] > $highest} { set highest [lindex $point 1] }
    }
    set tolerance [expr {1e-9 * max(abs($highest), 1e-30)}]
    set first -1
    set last -1
    set index 0
    foreach point $points {
        if {$highest - [lindex $point 1] <= $tolerance} {
            if {$first >= 0 && $index != $last + 1} {
                error "two separate peaks, at [lindex $points $first 0] and [lindex $point 0] ns"
            }
            if {$first < 0} { set first $index }
            set last $index
        }
        incr index
    }
    expr {([lindex $points $first 0] + [lindex $points $last 0]) / 2.0}
}
